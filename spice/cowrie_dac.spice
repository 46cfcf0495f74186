* cowrie_dac: one-bit feedback, four transmission gates steering the references
.subckt cowrie_dac vdda vssa mod modb vrefp vrefn fbp fbn

* non-overlapping gate drive
* Each NOR drives the NMOS gates of one side and takes the other side's NMOS gates as its second
* input, so a side closes only after the other side's gates have fallen below the NOR threshold.
* The PMOS gates follow through an inverter, so they open early and close late.
XNHA highgate modb vssa vssa sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XNHB highgate lowgate vssa vssa sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XPHA highstack modb vdda vdda sg13_lv_pmos w=3u l=0.13u as=0.9p ad=0.9p ps=6.6u pd=6.6u
XPHB highgate lowgate highstack vdda sg13_lv_pmos w=3u l=0.13u as=0.9p ad=0.9p ps=6.6u pd=6.6u

XNLA lowgate mod vssa vssa sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XNLB lowgate highgate vssa vssa sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XPLA lowstack mod vdda vdda sg13_lv_pmos w=3u l=0.13u as=0.9p ad=0.9p ps=6.6u pd=6.6u
XPLB lowgate highgate lowstack vdda sg13_lv_pmos w=3u l=0.13u as=0.9p ad=0.9p ps=6.6u pd=6.6u

XNHI highgateb highgate vssa vssa sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XPHI highgateb highgate vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XNLI lowgateb lowgate vssa vssa sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XPLI lowgateb lowgate vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u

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

* wire loads
CWHG highgate vssa 4f
CWLG lowgate vssa 4f
CWHB highgateb vssa 2f
CWLB lowgateb vssa 2f
CWP fbp vssa 4f
CWN fbn vssa 4f
.ends cowrie_dac
