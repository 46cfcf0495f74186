cowrie integrator input-referred noise with the loop opened
vsupply vdda 0 {vdd}
.include benches/sources.inc
.include spice/cowrie_integrator.spice

xbias vdda 0 vrefp vrefn vbp vbn vbc cowrie_bias

* differential input around 0.35 V through 1 kOhm a side
vinput_cm input_cm 0 0.35
vinput input 0 dc 0 ac 1
einp inp_source input_cm input 0 0.5
einn inn_source input_cm input 0 -0.5
rinp inp_source vinp 1k
rinn inn_source vinn 1k

* DAC held in one state
vmod mod 0 0
vmodb modb 0 {vdd}
xdac vdda 0 mod modb vrefp vrefn fbp fbn cowrie_dac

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
* KLU returns wrong noise, so the sparse solver is chosen explicitly
option method=gear sparse
noise v(outp,outn) vinput dec 50 20 4k
let vn = inoise_total*1e6
echo "vn_uvrms = $&vn"
.endc
.end
