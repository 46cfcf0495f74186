cowrie op-amp unity-gain frequency into its load in the integrator
vsupply vdda 0 {vdd}
.include benches/sources.inc
.include spice/cowrie_integrator.spice

* the bias stays schematic, so the bench carries it as a fixture
.include spice/cowrie_bias.spice
xbias vdda 0 vrefp vrefn vbp vbn vbc cowrie_bias

* input and feedback resistors held at 0.35 V, the centre of the loop's swing
vcentre centre 0 0.35

* output opened between the op-amp and its network by a differential voltage probe
xamp vdda 0 sump sumn ampp ampn vcm vbp vbn cowrie_opamp
xnetwork 0 centre centre centre centre sump sumn outp outn cowrie_integrator_network
vprobep outp ampp dc 0 ac 0.5
vproben outn ampn dc 0 ac 0.5 180

* comparator as the load, as in the modulator
xcmp vdda 0 outn outp cmp_mod cmp_modb vbc cowrie_comparator

* dc path across each integrating capacitor, returned around vcm as in the stability testbench
bdcp dcp 0 v=v(vcm)+0.5*(v(outp)-v(outn))
bdcn dcn 0 v=v(vcm)-0.5*(v(outp)-v(outn))
ldcp dcp sumn 1G
ldcn dcn sump 1G

.control
option method=gear
ac dec 40 100 1G
let gain = (v(ampp)-v(ampn))/(v(sump)-v(sumn))
let gain_mag = mag(gain)
let gain_db = db(gain)
meas ac unity when gain_mag=1 fall=1
meas ac gain_1k find gain_db at=1e3
let gbw = unity/1e6
echo "gbw_mhz = $&gbw"
echo "a0_db = $&gain_1k"
.endc
.end
