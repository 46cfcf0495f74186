cowrie model fit, transistor duty cycle at one input level
vsupply vdda 0 {vdd}
.include benches/sources.inc
.include spice/cowrie_integrator.spice
.include spice/cowrie_modulator.spice

* the level as a fraction of the 300 mV full scale, through 1 kOhm a side
.param level=0
vdiff diff 0 {0.3*level}
einp inp_source 0 vol='0.35 + v(diff)/2'
einn inn_source 0 vol='0.35 - v(diff)/2'
rinp inp_source vinp 1k
rinn inn_source vinn 1k

xmod vdda 0 vinp vinn vrefp vrefn vcm mod modb cowrie_modulator
* decoder synchronizer input
cload mod 0 5f
.ic v(xmod.xcmp.a)=0.6 v(xmod.xcmp.b)=0.1

.control
option method=gear reltol=1e-4 trtol=1 rshunt=1e12 itl4=20
save v(mod)
tran 1n 16u 0 10n
wrdata model_duty.txt v(mod)
.endc
.end
