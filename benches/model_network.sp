cowrie model fit, integrator paths and capacitors
vsupply vdda 0 {vdd}
.include benches/sources.inc
.include spice/cowrie_integrator.spice

* virtual grounds and outputs held at the common mode
.subckt held_network vdda refp_source refn_source vinp_source vinn_source mod modb outp_source
* each copy has its own reference pins, so that no copy's current passes another's pin resistance
rrefp refp_source vrefp 100
rrefn refn_source vrefn 100
vsump sump 0 0.35
vsumn sumn 0 0.35
voutp outp outp_source 0
voutn outn 0 0.35
rinp vinp_source vinp 1k
rinn vinn_source vinn 1k
xdac vdda 0 mod modb vrefp vrefn fbp fbn cowrie_dac
xnetwork 0 vinp vinn fbp fbn sump sumn outp outn cowrie_integrator_network
.ends held_network

* mod low and high at zero input, mod low with +100 mV across the input
vzero_p zero_p 0 0.35
vzero_n zero_n 0 0.35
vstep_p step_p 0 0.40
vstep_n step_n 0 0.30
vlow low 0 0
vhigh high 0 {vdd}
vcentre centre 0 dc 0.35
vdrive drive 0 dc 0.35 ac 1
xlow vdda refp_source refn_source zero_p zero_n low high centre held_network
xhigh vdda refp_source refn_source zero_p zero_n high low centre held_network
xstep vdda refp_source refn_source step_p step_n low high centre held_network
xcap vdda refp_source refn_source zero_p zero_n low high drive held_network

.control
option method=gear
op
* differential current into the summing nodes, sumn side less sump side
let feedback_low = i(v.xlow.vsumn) - i(v.xlow.vsump)
let feedback_high = i(v.xhigh.vsumn) - i(v.xhigh.vsump)
let input_step = i(v.xstep.vsumn) - i(v.xstep.vsump) - feedback_low
let vref = v(refp_source) - v(refn_source)
let rf_low = vref / feedback_low
let rf_high = - vref / feedback_high
let ri = 0.1 / input_step
echo "ri_ohm = $&ri"
echo "rf_low_ohm = $&rf_low"
echo "rf_high_ohm = $&rf_high"
echo "vref_v = $&vref"

* capacitor current from the output into the held summing node
ac lin 1 1e6 1e6
let capacitance = mag(i(v.xcap.vsumn)) / (2 * pi * 1e6)
echo "capacitance_f = $&capacitance"
.endc
.end
