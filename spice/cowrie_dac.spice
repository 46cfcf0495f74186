* cowrie_dac: one-bit feedback, four transmission gates steering the references
.subckt cowrie_dac vdda vssa mod modb vrefp vrefn fbp fbn

* gate drivers
* Each side's NMOS gates fall through a strong NMOS and rise through a weak, long PMOS, so a side
* opens at once and closes only after the other side has opened. modb lags mod by one inverter,
* which shortens the gap after a falling edge of mod.
XNLG lowgate mod vssa vssa sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XPLG lowgate mod vdda vdda sg13_lv_pmos w=1u l=0.3u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XNHG highgate modb vssa vssa sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XPHG highgate modb vdda vdda sg13_lv_pmos w=1u l=0.3u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* PMOS gates follow the NMOS gates, so they also open early and close late
XNLI lowgateb lowgate vssa vssa sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XPLI lowgateb lowgate vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XNHI highgateb highgate vssa vssa sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XPHI highgateb highgate vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* NMOS at L = 0.5 um for its low threshold, 7 um for about 750 Ohm at 0.5 V at ss_1v14_0c
* the PMOS only helps near vrefp, so it stays small to keep injected charge low

* mod low: fbp to vrefp, fbn to vrefn
XN1 vrefp lowgate fbp vssa sg13_lv_nmos w=7u l=0.5u as=2.1p ad=2.1p ps=14.6u pd=14.6u
XP1 vrefp lowgateb fbp vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XN4 vrefn lowgate fbn vssa sg13_lv_nmos w=7u l=0.5u as=2.1p ad=2.1p ps=14.6u pd=14.6u
XP4 vrefn lowgateb fbn vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* mod high: fbp to vrefn, fbn to vrefp
XN2 vrefn highgate fbp vssa sg13_lv_nmos w=7u l=0.5u as=2.1p ad=2.1p ps=14.6u pd=14.6u
XP2 vrefn highgateb fbp vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XN3 vrefp highgate fbn vssa sg13_lv_nmos w=7u l=0.5u as=2.1p ad=2.1p ps=14.6u pd=14.6u
XP3 vrefp highgateb fbn vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* about 100 fF on each feedback node, which keeps it near its reference through the gap between
* the sides instead of letting the channel charge of the opening switches pull it to ground
XCFP fbp vssa cap_cmim w=8.2u l=8.2u
XCFN fbn vssa cap_cmim w=8.2u l=8.2u

* wire loads
CWLG lowgate vssa 4f
CWHG highgate vssa 4f
CWLB lowgateb vssa 2f
CWHB highgateb vssa 2f
CWP fbp vssa 4f
CWN fbn vssa 4f
.ends cowrie_dac
