cowrie channel, one DC level through the modulator and the decoder
vsupply vdda 0 {vdd}
.include benches/sources.inc
.include spice/cowrie_integrator.spice
.include spice/cowrie_modulator.spice

* the level in V, held from power-up; benches/channel.py sets it per segment
.param level=-0.24
vdiff diff nz {level}
* the circuit's input-referred thermal noise in series; benches/channel.py puts in its samples
vnoise nz 0 0
einp inp_source 0 vol='0.35 + v(diff)/2'
einn inn_source 0 vol='0.35 - v(diff)/2'
rinp inp_source vinp 1k
rinn inn_source vinn 1k

xmod vdda 0 vinp vinn vrefp vrefn vcm mod modb cowrie_modulator
.ic v(xmod.xcmp.a)=0.6 v(xmod.xcmp.b)=0.1
.include benches/decoder.inc

.control
option method=gear reltol=1e-4 trtol=1 rshunt=1e12 itl4=20
save v(diff)
* the first window opens at the first rising edge after the tick at 12 us and closes after the
* tick at 137 us; 139 us holds the closing edge at the slowest limit cycle at +-80% of full scale
tran 1n 139u 0 10n
.endc
.end
