cowrie bias cell alone, supply ramped from zero over 10 ms
vsupply vdda 0 pwl(0 0 10m {vdd})
.include benches/sources.inc

xbias vdda 0 vrefp vrefn vbp vbn vbc cowrie_bias
* op-amp and comparator gate loads
cbp vbp vdda 1p
cbn vbn 0 1p
cbc vbc vdda 0.2p

* bias current probe, one op-amp unit mirrored from vbp
xprobe probe vbp vdda vdda sg13_lv_pmos w=4u l=2u as=1.2p ad=1.2p ps=8.6u pd=8.6u
vprobe probe 0 0.35

.control
option method=gear reltol=1e-4
save i(vprobe) v(vdda)
tran 10u 11m
meas tran iend avg i(vprobe) from=10.5m to=11m
meas tran imid find i(vprobe) at=5m
let ibias_ua = iend * 1e6
let ibias_half_ramp_ua = imid * 1e6
echo "ibias_ua = $&ibias_ua"
echo "ibias_half_ramp_ua = $&ibias_half_ramp_ua"
.endc
.end
