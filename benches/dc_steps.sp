cowrie duty-cycle linearity, 17 DC levels over +-80% of full scale
vsupply vdda 0 {vdd}
.include benches/sources.inc
.include spice/cowrie_integrator.spice
.include spice/cowrie_modulator.spice

* 10 us at the first level to start the loop, then steps of 30 mV, 14.5 us each, 100 ns edges
vdiff diff 0 pwl(
+ 0u -0.24 24.5u -0.24 24.6u -0.21 39u -0.21 39.1u -0.18 53.5u -0.18
+ 53.6u -0.15 68u -0.15 68.1u -0.12 82.5u -0.12 82.6u -0.09 97u -0.09
+ 97.1u -0.06 111.5u -0.06 111.6u -0.03 126u -0.03 126.1u 0 140.5u 0
+ 140.6u 0.03 155u 0.03 155.1u 0.06 169.5u 0.06 169.6u 0.09 184u 0.09
+ 184.1u 0.12 198.5u 0.12 198.6u 0.15 213u 0.15 213.1u 0.18 227.5u 0.18
+ 227.6u 0.21 242u 0.21 242.1u 0.24 256.5u 0.24 )
einp inp_source 0 vol='0.35 + v(diff)/2'
einn inn_source 0 vol='0.35 - v(diff)/2'
rinp inp_source vinp 1k
rinn inn_source vinn 1k

xmod vdda 0 vinp vinn vrefp vrefn vcm mod modb cowrie_modulator
* decoder synchronizer input
cload mod 0 5f
.ic v(xmod.xcmp.a)=0.6 v(xmod.xcmp.b)=0.1

.control
option method=gear reltol=1e-4 trtol=1 rshunt=1e12 itl4=200
save v(mod) v(diff)
tran 1n 256.5u 0 1u
wrdata dc_steps.txt v(mod) v(diff)
.endc
.end
