.subckt cowrie_integrator vdda vssa vinp vinn fbp fbn outp outn vcm vbp vbn
XAMP vdda vssa sump sumn outp outn vcm vbp vbn cowrie_opamp
XNETWORK vssa vinp vinn fbp fbn sump sumn outp outn cowrie_integrator_network
.ends cowrie_integrator

* The passive network is its own subcircuit so that the stability testbench can open the loop
* between the op-amp outputs and this network while both stay exactly as drawn here.
.subckt cowrie_integrator_network vssa vinp vinn fbp fbn sump sumn outp outn

* 200 kOhm of rhigh, end resistance included
* 1 um width keeps the flicker noise of the feedback resistors, which carry 0.75 uA, near 2 uVrms at the
* input and their distributed capacitance near 20 fF each
XRINP vinp sumn vssa rhigh w=1u l=135.2u
XRFBP fbp sumn vssa rhigh w=1u l=135.2u
XRINN vinn sump vssa rhigh w=1u l=135.2u
XRFBN fbn sump vssa rhigh w=1u l=135.2u

* 1.25 pF, bottom plate on the output so its parasitic does not load the summing node
* below the 1.5 pF of the first cut, which centres the limit cycle with the larger comparator latch
XCP sumn outp cap_cmim w=28.8u l=28.8u
XCN sump outn cap_cmim w=28.8u l=28.8u

* wire loads, with the bottom-plate estimate on each output
CWSUMP sump vssa 4f
CWSUMN sumn vssa 4f
CWOUTP outp vssa 10f
CWOUTN outn vssa 10f
.ends cowrie_integrator_network
