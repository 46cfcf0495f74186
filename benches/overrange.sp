cowrie recovery from +110% of full scale to +50%
vsupply vdda 0 {vdd}
.include benches/sources.inc
.include spice/cowrie_integrator.spice
.include spice/cowrie_modulator.spice

* 5 us at +50% to start the loop, 20 us at +110%, then +50% again, 100 ns edges
vdiff diff 0 pwl(0u 0.15 5u 0.15 5.1u 0.33 25.1u 0.33 25.2u 0.15 45.2u 0.15)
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
save v(mod) v(diff) v(xmod.outp) v(xmod.outn)
tran 1n 45.2u 0 10n
wrdata overrange.txt v(mod) v(diff) v(xmod.outp) v(xmod.outn)
.endc
.end
