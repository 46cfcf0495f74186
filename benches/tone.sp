cowrie channel, one segment of 1 kHz at -1 dBFS through the modulator and the decoder
vsupply vdda 0 {vdd}
.include benches/sources.inc
.include spice/cowrie_integrator.spice
.include spice/cowrie_modulator.spice

* 0.891 of the 300 mV full scale, started at a given phase
.param start_phase=0
vdiff diff nz sin(0 0.2673 1k 0 0 {start_phase})
* the circuit's input-referred thermal noise in series; benches/tone.py puts in its samples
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
* windows 2 to 6 of seven from the tick at 12 us are scored; the code of window 6 leaves the
* decoder when window 7 closes, on the first rising edge after the tick at 887 us, which can come
* a 2.2 us period later at the tone's peaks; the divider and the correction then take under 0.3 us
* benches/tone.py starts every segment with Gear and a 2 ns maximum step, its runner's first retry
tran 1n 892u 0 10n
.endc
.end
