.subckt cowrie_opamp vdda vssa inp inn outp outn vcm vbp vbn

* first-stage bias
* a fifth of the current density of the vbp diode, which lowers the saturation voltage of the
* tails and XM10 to about 0.13 V and leaves the tail 0.2 V of margin at ss_1v14_0c
XM1 vb1 vb1 vdda vdda sg13_lv_pmos w=10u l=2u as=3p ad=3p ps=20.6u pd=20.6u
* 2.5 uA, half the vbn diode, same L
XM2 vb1 vbn vssa vssa sg13_lv_nmos w=1u l=2u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* input pair
* 10 uA, 4x XM1
XM3 tail vb1 vdda vdda sg13_lv_pmos w=40u l=2u ng=4 as=12p ad=12p ps=80.6u pd=80.6u
* 60 um2 a device for flicker noise and offset, L of 1.5 um trades gm/Id against the Vsg that the tail must leave
* wells on vdda, so no well capacitance hangs on tail, which costs CMFB margin; tail keeps 0.17 V over vdsat at ss_1v14_0c
XM4 midp inp tail vdda sg13_lv_pmos w=40u l=1.5u ng=4 as=12p ad=12p ps=80.6u pd=80.6u
XM5 midn inn tail vdda sg13_lv_pmos w=40u l=1.5u ng=4 as=12p ad=12p ps=80.6u pd=80.6u

* first-stage loads
* 3.6 uA of the 5 uA a side, long for low gm in the offset, and in moderate inversion because this
* kit's NMOS has about a third less gds there than in weak inversion
XM6 midp vref vssa vssa sg13_lv_nmos w=8u l=12u ng=2 as=2.4p ad=2.4p ps=16.6u pd=16.6u
XM7 midn vref vssa vssa sg13_lv_nmos w=8u l=12u ng=2 as=2.4p ad=2.4p ps=16.6u pd=16.6u
* the remaining 1.4 uA a side under CMFB control, L of 6 um balances offset against the vcmfb pole
XM8 midp vcmfb vssa vssa sg13_lv_nmos w=1.2u l=6u as=0.36p ad=0.36p ps=3u pd=3u
XM9 midn vcmfb vssa vssa sg13_lv_nmos w=1.2u l=6u as=0.36p ad=0.36p ps=3u pd=3u

* load reference
* the reference current passes a replica of one input device at vcm, so XM10 sees the tail's Vds
* and the static loads track the tail over corners
* 1.8 uA, same density as XM3
XM10 reptail vb1 vdda vdda sg13_lv_pmos w=7.2u l=2u as=2.16p ad=2.16p ps=15u pd=15u
* same density and well as XM4
XM11 vref vcm reptail vdda sg13_lv_pmos w=14.4u l=1.5u as=4.32p ad=4.32p ps=29.4u pd=29.4u
* one finger of XM6, so the loads carry twice the reference
XM12 vref vref vssa vssa sg13_lv_nmos w=4u l=12u as=1.2p ad=1.2p ps=8.6u pd=8.6u

* common-mode feedback
* two pairs compare each output with vcm, the output sides feed the vcmfb diode
* 1.4 uA each, same density as XM3
XM13 cmtailp vb1 vdda vdda sg13_lv_pmos w=5.6u l=2u as=1.68p ad=1.68p ps=11.8u pd=11.8u
XM14 cmtailn vb1 vdda vdda sg13_lv_pmos w=5.6u l=2u as=1.68p ad=1.68p ps=11.8u pd=11.8u
* moderate inversion, so the low gm holds the CMFB crossover well below the vcmfb pole
* wells on their own common source remove the body effect, so the tails keep 50 mV over vdsat
* at ss_bcs_1v14_85c
XM15 vcmfb outp cmtailp cmtailp sg13_lv_pmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XM16 vssa vcm cmtailp cmtailp sg13_lv_pmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XM17 vcmfb outn cmtailn cmtailn sg13_lv_pmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XM18 vssa vcm cmtailn cmtailn sg13_lv_pmos w=2u l=2u as=0.6p ad=0.6p ps=4.6u pd=4.6u
* equal to XM8 and XM9, so each side's controlled load mirrors 1:1 and holds 1.4 uA at balance
XM19 vcmfb vcmfb vssa vssa sg13_lv_nmos w=1.2u l=6u as=0.36p ad=0.36p ps=3u pd=3u

* second stage
* 12 uA a side from vbp at 2.4x, same L as the bias diode
XM20 outp vbp vdda vdda sg13_lv_pmos w=10u l=2u ng=2 as=3p ad=3p ps=20.6u pd=20.6u
XM21 outn vbp vdda vdda sg13_lv_pmos w=10u l=2u ng=2 as=3p ad=3p ps=20.6u pd=20.6u
* small gate area keeps the first-stage pole high, Vgs near 0.37 V keeps the first-stage loads saturated
XM22 outp midp vssa vssa sg13_lv_nmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u
XM23 outn midn vssa vssa sg13_lv_nmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u

* compensation
* 0.38 pF, 71 degrees at the fast corners before extraction, GBW in place still 30 MHz at ss_1v14_85c
XCC1 zp outp cap_cmim w=16u l=16u
XCC2 zn outn cap_cmim w=16u l=16u
* about 18 kOhm, above 1/gm of XM22, so the zero sits in the left half plane near the output pole
XRZ1 midp zp vssa rppd w=0.5u l=35u
XRZ2 midn zn vssa rppd w=0.5u l=35u

.ends cowrie_opamp
