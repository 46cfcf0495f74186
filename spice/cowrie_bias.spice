* cowrie_bias: constant-gm reference and reference-replica comparator bias
.subckt cowrie_bias vdda vssa vrefp vrefn vbp vbn vbc

* constant-gm core, 2.5 uA a branch
* unit devices are half of the op-amp's units at half their current, so vbp and vbn match
XMN1 vbn vbn vssa vssa sg13_lv_nmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMN2A vbp vbn ns vssa sg13_lv_nmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMN2B vbp vbn ns vssa sg13_lv_nmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMN2C vbp vbn ns vssa sg13_lv_nmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMN2D vbp vbn ns vssa sg13_lv_nmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XRS ns vssa vssa rppd w=0.5u l=75u b=0
XMP1 vbn vbp vdda vdda sg13_lv_pmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMP2 vbp vbp vdda vdda sg13_lv_pmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* start-up
* su sits high until the core conducts, then the mirror pulls it low and XMS3 turns off
XMS1 su vssa vdda vdda sg13_lv_pmos w=0.3u l=30u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMS2 su vbn vssa vssa sg13_lv_nmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMS3 vbp su vssa vssa sg13_lv_nmos w=0.5u l=1u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* replica of the feedback current, (vrefp - vrefn)/R into the comparator tail
XREPLICA vdda vssa vrefp vrefn vbp g g vbc cowrie_bias_replica
.ends cowrie_bias

* The replica loop is a subcircuit of its own, so that the loop-gain testbench can break it at g
* between the amplifier output (drive) and the gates that it controls (sink).
.subckt cowrie_bias_replica vdda vssa vrefp vrefn vbp drive sink vbc
* same rhigh unit as the integrator resistors, so the tail follows R
XRR vrefp x vssa rhigh w=1u l=135.2u b=0
XMA oa x ta vdda sg13_lv_pmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMB drive vrefn ta vdda sg13_lv_pmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMT ta vbp vdda vdda sg13_lv_pmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* wide loads for a low vdsat, so XML2 stays saturated with the sink gate near 0.15 V at ff_1v26_85c
XML1 oa oa vssa vssa sg13_lv_nmos w=4u l=4u as=1.2p ad=1.2p ps=8.6u pd=8.6u
XML2 drive oa vssa vssa sg13_lv_nmos w=4u l=4u as=1.2p ad=1.2p ps=8.6u pd=8.6u
* sink holds x at vrefn, weak inversion keeps it saturated at 0.2 V
XMK x sink vssa vssa sg13_lv_nmos w=8u l=2u as=2.4p ad=2.4p ps=16.6u pd=16.6u
* half of XMK, which lowers the current density of the comparator tail
XMM vbc sink vssa vssa sg13_lv_nmos w=4u l=2u as=1.2p ad=1.2p ps=8.6u pd=8.6u
* Miller compensation across the sink, with a nulling resistor
XCC gc x cap_cmim w=20u l=20u
XRC sink gc vssa rppd w=0.5u l=40u b=0
XMC vbc vbc vdda vdda sg13_lv_pmos w=8u l=1u as=2.4p ad=2.4p ps=16.6u pd=16.6u
.ends cowrie_bias_replica
