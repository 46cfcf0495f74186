cowrie model fit, comparator and DAC delay at the loop's slope
vsupply vdda 0 {vdd}
.include benches/sources.inc
.include spice/cowrie_integrator.spice

* the bias stays schematic, so the bench carries it as a fixture
.include spice/cowrie_bias.spice
xbias vdda 0 vrefp vrefn vbp vbn vbc cowrie_bias

* +-0.3 V differential around 0.35 V at the integrator's slope at zero input, through 1 kOhm a side
.param slope=1.2e6 ramp={0.6/slope}
vdiff diff 0 pwl(0 -0.3 3e-6 -0.3 {3e-6+ramp} 0.3 5e-6 0.3 {5e-6+ramp} -0.3 7e-6 -0.3)
einp inp_source 0 vol='0.35 + v(diff)/2'
einn inn_source 0 vol='0.35 - v(diff)/2'
rinp inp_source inp 1k
rinn inn_source inn 1k
xcmp vdda 0 inp inn mod modb vbc cowrie_comparator

* the DAC into the integrator network with its summing nodes and outputs held at the common mode
vsump sump 0 0.35
vsumn sumn 0 0.35
vcentre centre 0 0.35
vzero zero 0 0.35
rzerop zero vinp 1k
rzeron zero vinn 1k
xdac vdda 0 mod modb vrefp vrefn fbp fbn cowrie_dac
xnetwork 0 vinp vinn fbp fbn sump sumn centre centre cowrie_integrator_network

* decoder synchronizer input and wire
cload mod 0 10f

.control
option method=gear reltol=1e-4 trtol=1 rshunt=1e12 itl4=20
save v(diff) v(mod) v(vdda) i(vsump) i(vsumn)
tran 0.1n 7u 0 10n
let half = v(vdda)[0] / 2
let feedback = i(vsumn) - i(vsump)
meas tran up_v find v(diff) when v(mod)=half rise=1 td=2u
meas tran down_v find v(diff) when v(mod)=half fall=1 td=2u
meas tran mod_rise_s when v(mod)=half rise=1 td=2u
meas tran mod_fall_s when v(mod)=half fall=1 td=2u
meas tran feedback_fall_s when feedback=0 fall=1 td=2u
meas tran feedback_rise_s when feedback=0 rise=1 td=2u
let dac_rise_s = feedback_fall_s - mod_rise_s
let dac_fall_s = feedback_rise_s - mod_fall_s
echo "switch_up_v = $&up_v"
echo "switch_down_v = $&down_v"
echo "dac_delay_rise_s = $&dac_rise_s"
echo "dac_delay_fall_s = $&dac_fall_s"
.endc
.end
