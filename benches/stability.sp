cowrie op-amp differential and CMFB loop gains in the integrator
vsupply vdda 0 {vdd}
vopamp vdda vdda_opamp 0
.include benches/sources.inc
.include spice/cowrie_integrator.spice

xbias vdda 0 vrefp vrefn vbp vbn vbc cowrie_bias

* zero input through 1 kOhm a side, DAC held in one state
vinp_source inp_source 0 0.35
vinn_source inn_source 0 0.35
rinp inp_source vinp 1k
rinn inn_source vinn 1k
vmod mod 0 0
vmodb modb 0 {vdd}
xdac vdda 0 mod modb vrefp vrefn fbp fbn cowrie_dac

* integrator opened between the op-amp outputs and its network
xamp vdda_opamp 0 sump sumn ampp ampn vcm vbp vbn cowrie_opamp
xnetwork 0 vinp vinn fbp fbn sump sumn outp outn cowrie_integrator_network
vprobep outp ampp dc 0 ac 0
vproben outn ampn dc 0 ac 0
iprobep 0 outp dc 0 ac 0
iproben 0 outn dc 0 ac 0

* comparator as the load, as in the modulator
xcmp vdda 0 outn outp cmp_mod cmp_modb vbc cowrie_comparator

* dc path across each integrating capacitor
* Each inductor is returned to the differential output around vcm. An inductor straight from the
* output lets the summing nodes follow the output common mode, and the operating point then
* settles with the input pair cut off and both outputs at the rail.
bdcp dcp 0 v=v(vcm)+0.5*(v(outp)-v(outn))
bdcn dcn 0 v=v(vcm)-0.5*(v(outp)-v(outn))
ldcp dcp sumn 1G
ldcn dcn sump 1G

.control
option method=gear
op
let iq = i(vopamp)*1e6
let output_cm = 0.5*(v(outp)+v(outn))
echo "iq_ua = $&iq"
echo "output_cm_v = $&output_cm"

* differential loop, voltage then current injection
alter @vprobep[acmag] = 0.5
alter @vproben[acmag] = 0.5
alter @vproben[acphase] = 180
ac dec 40 100 1G
wrdata stability_diff_voltage.txt v(ampp) v(ampn) v(outp) v(outn) v(sump) v(sumn)
alter @vprobep[acmag] = 0
alter @vproben[acmag] = 0
alter @iprobep[acmag] = 0.5
alter @iproben[acmag] = 0.5
alter @iproben[acphase] = 180
ac dec 40 100 1G
wrdata stability_diff_current.txt i(vprobep) i(vproben)

* CMFB loop, closed and driven from vcm
* The CMFB senses the outputs inside cowrie_opamp, so no break at its pins opens that loop. Its
* error is vcm minus the output common mode, which gives the loop gain as H/(1 - H) from the
* response H of the output common mode to vcm.
alter @iprobep[acmag] = 0
alter @iproben[acmag] = 0
alter @vcm_source[acmag] = 1
ac dec 40 100 1G
wrdata stability_cmfb.txt v(outp) v(outn) v(vcm)
.endc
.end
