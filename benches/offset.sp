cowrie input-referred offset, one mismatch sample at zero input
vsupply vdda 0 {vdd}
.include benches/sources.inc
.include spice/cowrie_integrator.spice
.include spice/cowrie_modulator.spice

vinp_source inp_source 0 0.35
vinn_source inn_source 0 0.35
rinp inp_source vinp 1k
rinn inn_source vinn 1k

xmod vdda 0 vinp vinn vrefp vrefn vcm mod modb cowrie_modulator
* decoder synchronizer input
cload mod 0 5f
.ic v(xmod.xcmp.a)=0.6 v(xmod.xcmp.b)=0.1

.control
option method=gear reltol=1e-4 trtol=1 rshunt=1e12 itl4=20
save v(mod)
tran 1n 9u 0 10n
wrdata offset.txt v(mod)
.endc
.end
