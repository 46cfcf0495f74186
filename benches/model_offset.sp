cowrie model fit, op-amp offset in the integrator
vsupply vdda 0 {vdd}
.include benches/sources.inc
.include spice/cowrie_integrator.spice

xbias vdda 0 vrefp vrefn vbp vbn vbc cowrie_bias

* inputs and feedback pins at the common mode, so only the offset drives the summing nodes
vcentre centre 0 0.35
rinp centre vinp 1k
rinn centre vinn 1k
rfbp centre fbp 1k
rfbn centre fbn 1k

xamp vdda 0 sump sumn outp outn vcm vbp vbn cowrie_opamp
xnetwork 0 vinp vinn fbp fbn sump sumn outp outn cowrie_integrator_network

* comparator as the load, as in the modulator
xcmp vdda 0 outn outp cmp_mod cmp_modb vbc cowrie_comparator

* dc path across each integrating capacitor, returned around vcm as in the stability testbench
bdcp dcp 0 v=v(vcm)+0.5*(v(outp)-v(outn))
bdcn dcn 0 v=v(vcm)-0.5*(v(outp)-v(outn))
ldcp dcp sumn 1G
ldcn dcn sump 1G

.control
option method=gear
op
let summing = v(sump) - v(sumn)
echo "summing_offset_v = $&summing"
.endc
.end
