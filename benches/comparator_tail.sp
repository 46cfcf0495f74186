cowrie comparator tail headroom at the -1 dBFS peaks
vsupply vdda 0 {vdd}
.include benches/sources.inc
.include spice/cowrie_integrator.spice
.include spice/cowrie_modulator.spice

* +0.891 and then -0.891 of full scale, 15 us each
vdiff diff 0 pwl(0 0.2673 15u 0.2673 15.1u -0.2673 30u -0.2673)
einp inp_source 0 vol='0.35 + v(diff)/2'
einn inn_source 0 vol='0.35 - v(diff)/2'
rinp inp_source vinp 1k
rinn inn_source vinn 1k

xmod vdda 0 vinp vinn vrefp vrefn vcm mod modb cowrie_modulator
* decoder synchronizer input
cload mod 0 5f
.ic v(xmod.xcmp.a)=0.6 v(xmod.xcmp.b)=0.1

* a copy of the comparator tail at its gate voltage gives its saturation voltage
xcopy copy xmod.vbc vdda vdda sg13_lv_pmos w=192u l=1u ng=24 as=38.9p ad=36.5p ps=217.7u pd=201.1u
vcopy copy 0 0.8

.control
option method=gear reltol=1e-4 trtol=1 rshunt=1e12 itl4=20
save v(vdda) v(xmod.xcmp.t) @n.xcopy.nsg13_lv_pmos[vdss]
tran 1n 30u 0 10n
let tail_vds = v(vdda) - v(xmod.xcmp.t)
let copy_vdsat = @n.xcopy.nsg13_lv_pmos[vdss]
meas tran positive_min min tail_vds from=5u to=15u
meas tran negative_min min tail_vds from=20u to=30u
meas tran vdsat_max max copy_vdsat from=5u to=30u
let tail_vds_min_v = min(positive_min, negative_min)
let tail_margin_mv = (tail_vds_min_v - vdsat_max) * 1e3
echo "tail_vds_min_v = $&tail_vds_min_v"
echo "tail_vdsat_v = $&vdsat_max"
echo "tail_margin_mv = $&tail_margin_mv"
.endc
.end
