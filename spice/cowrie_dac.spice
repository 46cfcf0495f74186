* cowrie_dac: one-bit feedback, four transmission gates steering the references
.subckt cowrie_dac vdda vssa mod modb vrefp vrefn fbp fbn

* NMOS at L = 0.5 um for its low threshold, 7 um for about 750 Ohm at 0.5 V at ss_1v14_0c
* the PMOS only helps near vrefp, so it stays small to keep injected charge low

* mod low: fbp to vrefp, fbn to vrefn
XN1 vrefp modb fbp vssa sg13_lv_nmos w=7u l=0.5u as=2.1p ad=2.1p ps=14.6u pd=14.6u
XP1 vrefp mod fbp vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XN4 vrefn modb fbn vssa sg13_lv_nmos w=7u l=0.5u as=2.1p ad=2.1p ps=14.6u pd=14.6u
XP4 vrefn mod fbn vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* mod high: fbp to vrefn, fbn to vrefp
XN2 vrefn mod fbp vssa sg13_lv_nmos w=7u l=0.5u as=2.1p ad=2.1p ps=14.6u pd=14.6u
XP2 vrefn modb fbp vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XN3 vrefp mod fbn vssa sg13_lv_nmos w=7u l=0.5u as=2.1p ad=2.1p ps=14.6u pd=14.6u
XP3 vrefp modb fbn vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* wire loads
CWP fbp vssa 4f
CWN fbn vssa 4f
.ends cowrie_dac
