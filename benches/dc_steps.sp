cowrie duty-cycle linearity, 17 DC levels over +-80% of full scale
vsupply vdda 0 {vdd}
.include benches/sources.inc
.include spice/cowrie_integrator.spice
.include spice/cowrie_modulator.spice

* 10 us at the first level to start the loop, then steps of 30 mV, 9 us each, 100 ns edges
vdiff diff 0 pwl(
+ 0u -0.24 19u -0.24 19.1u -0.21 28u -0.21 28.1u -0.18 37u -0.18
+ 37.1u -0.15 46u -0.15 46.1u -0.12 55u -0.12 55.1u -0.09 64u -0.09
+ 64.1u -0.06 73u -0.06 73.1u -0.03 82u -0.03 82.1u 0 91u 0
+ 91.1u 0.03 100u 0.03 100.1u 0.06 109u 0.06 109.1u 0.09 118u 0.09
+ 118.1u 0.12 127u 0.12 127.1u 0.15 136u 0.15 136.1u 0.18 145u 0.18
+ 145.1u 0.21 154u 0.21 154.1u 0.24 163u 0.24 )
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
save v(mod) v(diff)
tran 1n 163u 0 10n
wrdata dc_steps.txt v(mod) v(diff)
.endc
.end
