cowrie saturation margins of the devices with the least headroom, at zero input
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

* copies of the drawn devices at their gate voltages give their saturation voltages
xcomparator_tail copy_t xmod.vbc vdda vdda sg13_lv_pmos w=192u l=1u ng=24 as=38.9p ad=36.5p ps=217.7u pd=201.1u
vcomparator_tail copy_t 0 0.8
xopamp_tail copy_a xmod.xint.xamp.vb1 vdda vdda sg13_lv_pmos w=40u l=2u ng=4 as=12p ad=12p ps=80.6u pd=80.6u
vopamp_tail copy_a 0 0.8
xcmfb_tail copy_c xmod.xint.xamp.vb1 vdda vdda sg13_lv_pmos w=5.6u l=2u as=1.68p ad=1.68p ps=11.8u pd=11.8u
vcmfb_tail copy_c 0 0.8
xopamp_load copy_l xmod.xint.xamp.vref 0 0 sg13_lv_nmos w=8u l=12u ng=2 as=2.4p ad=2.4p ps=16.6u pd=16.6u
vopamp_load copy_l 0 0.4

.control
option method=gear reltol=1e-4 trtol=1 rshunt=1e12 itl4=20
save v(vdda) v(xmod.xcmp.t) v(xmod.xint.xamp.tail) v(xmod.xint.xamp.midp) v(xmod.xint.xamp.midn)
+ v(xmod.xint.xamp.cmtailp) v(xmod.xint.xamp.cmtailn) v(xmod.xbias.xreplica.x) @n.xmod.xbias.xreplica.xmk.nsg13_lv_nmos[vdss]
+ @n.xcomparator_tail.nsg13_lv_pmos[vdss] @n.xopamp_tail.nsg13_lv_pmos[vdss] @n.xcmfb_tail.nsg13_lv_pmos[vdss] @n.xopamp_load.nsg13_lv_nmos[vdss]
tran 1n 10u 0 10n

let comparator_tail = v(vdda) - v(xmod.xcmp.t)
let opamp_tail = v(vdda) - v(xmod.xint.xamp.tail)
let cmfb_tail_p = v(vdda) - v(xmod.xint.xamp.cmtailp)
let cmfb_tail_n = v(vdda) - v(xmod.xint.xamp.cmtailn)
let opamp_load_p = v(xmod.xint.xamp.midp)
let opamp_load_n = v(xmod.xint.xamp.midn)
let bias_sink = v(xmod.xbias.xreplica.x)
meas tran comparator_tail_vds_v min comparator_tail from=5u to=10u
meas tran comparator_tail_vdsat_v max @n.xcomparator_tail.nsg13_lv_pmos[vdss] from=5u to=10u
meas tran opamp_tail_vds_v min opamp_tail from=5u to=10u
meas tran opamp_tail_vdsat_v max @n.xopamp_tail.nsg13_lv_pmos[vdss] from=5u to=10u
meas tran cmfb_tail_p_vds_v min cmfb_tail_p from=5u to=10u
meas tran cmfb_tail_n_vds_v min cmfb_tail_n from=5u to=10u
meas tran cmfb_tail_vdsat_v max @n.xcmfb_tail.nsg13_lv_pmos[vdss] from=5u to=10u
meas tran opamp_load_p_vds_v min opamp_load_p from=5u to=10u
meas tran opamp_load_n_vds_v min opamp_load_n from=5u to=10u
meas tran opamp_load_vdsat_v max @n.xopamp_load.nsg13_lv_nmos[vdss] from=5u to=10u
meas tran bias_sink_vds_v min bias_sink from=5u to=10u
meas tran bias_sink_vdsat_v max @n.xmod.xbias.xreplica.xmk.nsg13_lv_nmos[vdss] from=5u to=10u
let comparator_tail_margin_mv = (comparator_tail_vds_v - comparator_tail_vdsat_v) * 1e3
let opamp_tail_margin_mv = (opamp_tail_vds_v - opamp_tail_vdsat_v) * 1e3
let cmfb_tail_margin_mv = (min(cmfb_tail_p_vds_v, cmfb_tail_n_vds_v) - cmfb_tail_vdsat_v) * 1e3
let opamp_load_margin_mv = (min(opamp_load_p_vds_v, opamp_load_n_vds_v) - opamp_load_vdsat_v) * 1e3
let bias_sink_margin_mv = (bias_sink_vds_v - bias_sink_vdsat_v) * 1e3
echo "comparator_tail_margin_mv = $&comparator_tail_margin_mv"
echo "opamp_tail_margin_mv = $&opamp_tail_margin_mv"
echo "cmfb_tail_margin_mv = $&cmfb_tail_margin_mv"
echo "opamp_load_margin_mv = $&opamp_load_margin_mv"
echo "bias_sink_margin_mv = $&bias_sink_margin_mv"
.endc
.end
