cowrie DAC switch resistance at DC, every path, over the reference range
vsupply vdda 0 {vdd}

* mod low joins fbp to vrefp and fbn to vrefn, mod high joins fbp to vrefn and fbn to vrefp
vmod_low mod_low 0 0
vmodb_low modb_low 0 {vdd}
vmod_high mod_high 0 {vdd}
vmodb_high modb_high 0 0
xlow vdda 0 mod_low modb_low low_refp low_refn low_fbp low_fbn cowrie_dac
xhigh vdda 0 mod_high modb_high high_refp high_refn high_fbp high_fbn cowrie_dac

* both pins of a path follow the level, the feedback pin 1 mV below its reference
vlevel level 0 0.35
vlow_refp level low_refp 0
vlow_refn level low_refn 0
vhigh_refp level high_refp 0
vhigh_refn level high_refn 0
vlow_fbp level low_fbp 1m
vlow_fbn level low_fbn 1m
vhigh_fbp level high_fbp 1m
vhigh_fbn level high_fbn 1m

.control
option method=gear
save i(vlow_fbp) i(vlow_fbn) i(vhigh_fbp) i(vhigh_fbn)
dc vlevel 0.2 0.5 0.01

* each path alone, then the worst path at every level
let ron_vrefp_fbp = 1m / abs(i(vlow_fbp))
let ron_vrefn_fbn = 1m / abs(i(vlow_fbn))
let ron_vrefn_fbp = 1m / abs(i(vhigh_fbp))
let ron_vrefp_fbn = 1m / abs(i(vhigh_fbn))
let ron_worst = ron_vrefp_fbp
let ron_worst = ron_vrefn_fbn * (ron_vrefn_fbn gt ron_worst) + ron_worst * (ron_vrefn_fbn le ron_worst)
let ron_worst = ron_vrefn_fbp * (ron_vrefn_fbp gt ron_worst) + ron_worst * (ron_vrefn_fbp le ron_worst)
let ron_worst = ron_vrefp_fbn * (ron_vrefp_fbn gt ron_worst) + ron_worst * (ron_vrefp_fbn le ron_worst)

meas dc ron_at_0v5_ohm find ron_worst at=0.5
meas dc ron_at_0v2_ohm find ron_worst at=0.2
meas dc ron_vrefp_fbp_at_0v5_ohm find ron_vrefp_fbp at=0.5
meas dc ron_vrefn_fbn_at_0v5_ohm find ron_vrefn_fbn at=0.5
meas dc ron_vrefn_fbp_at_0v5_ohm find ron_vrefn_fbp at=0.5
meas dc ron_vrefp_fbn_at_0v5_ohm find ron_vrefp_fbn at=0.5
let ron_max_ohm = vecmax(ron_worst)
echo "ron_max_ohm = $&ron_max_ohm"
.endc
.end
