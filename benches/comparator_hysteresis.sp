cowrie comparator hysteresis, slow differential triangle
vsupply vdda 0 {vdd}
.include benches/sources.inc

* the bias stays schematic, so the bench carries it as a fixture
.include spice/cowrie_bias.spice
xbias vdda 0 vrefp vrefn vbp vbn vbc cowrie_bias

* +-0.4 V differential around 0.35 V, 20 us a slope after 5 us at the low end, through 1 kOhm a side
vinp_source inp_source 0 pwl(0 0.15 5u 0.15 25u 0.55 45u 0.15)
vinn_source inn_source 0 pwl(0 0.55 5u 0.55 25u 0.15 45u 0.55)
rinp inp_source inp 1k
rinn inn_source inn 1k

xcmp vdda 0 inp inn mod modb vbc cowrie_comparator
* DAC switch gates and the decoder's synchronizer
cmod mod 0 30f

.control
option method=gear reltol=1e-4
save v(inp) v(inn) v(mod) v(vdda)
tran 1n 45u 0 10n
let diff = v(inp) - v(inn)
let half = v(vdda)[0] / 2
meas tran up find diff when v(mod)=$&half rise=1 td=5u
meas tran down find diff when v(mod)=$&half fall=1 td=25u
let hysteresis_mv = (up - down) * 1e3
let centre_mv = (up + down) * 0.5e3
echo "hysteresis_mv = $&hysteresis_mv"
echo "hysteresis_centre_mv = $&centre_mv"
.endc
.end
