cowrie start-up after a supply ramp from zero
vsupply vdda 0 pwl(0 0 20u {vdd})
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

* bias current probe, one op-amp unit mirrored from vbp
xprobe probe xmod.vbp vdda vdda sg13_lv_pmos w=4u l=2u as=1.2p ad=1.2p ps=8.6u pd=8.6u
vprobe probe 0 0.35

.control
option method=gear reltol=1e-4 trtol=1 rshunt=1e12 itl4=20
save v(mod) i(vprobe)
tran 1n 60u 0 10n
wrdata startup.txt v(mod) i(vprobe)
.endc
.end
