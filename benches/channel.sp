cowrie channel, five DC levels through the modulator and the decoder
vsupply vdda 0 {vdd}
.include benches/sources.inc
.include spice/cowrie_integrator.spice
.include spice/cowrie_modulator.spice

* -80%, -40%, 0, +40%, +80% of full scale, steps at mid-frame
vdiff diff 0 pwl(
+ 0 -0.24 312.6u -0.24 312.7u -0.12 562.6u -0.12 562.7u 0 812.6u 0
+ 812.7u 0.12 1062.6u 0.12 1062.7u 0.24 1400u 0.24 )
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
tran 1n 1400u 0 10n
.endc
.end
