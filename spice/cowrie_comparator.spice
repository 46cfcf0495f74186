* cowrie_comparator: continuous-time comparator with internal hysteresis
.subckt cowrie_comparator vdda vssa inp inn mod modb vbc

* tail from the reference replica, about twelve times the replica current
* low current density keeps vdsat near 0.14 V, so the tail stays saturated with ss devices and
* bcs resistors at 1.14 V and 85 C, where the replica current is highest and the pair's Vsg largest
* four times the former current with the latch four times wider keeps its speed
XMT t vbc vdda vdda sg13_lv_pmos w=192u l=1u ng=24 as=38.9p ad=36.5p ps=217.7u pd=201.1u

* input pair in strong inversion, so its overdrive sets the hysteresis
* W/L of 9.8 keeps its Vsg low enough that the tail stays saturated at ss_bcs_1v14_85c
* bulk tied to the source, which keeps the tail saturated at ss_1v14_0c
XMI1 a inn t t sg13_lv_pmos w=9.8u l=1u ng=2 as=1.86p ad=3.33p ps=10.56u pd=20.96u
XMI2 b inp t t sg13_lv_pmos w=9.8u l=1u ng=2 as=1.86p ad=3.33p ps=10.56u pd=20.96u

* diode loads and cross-coupled pair, W ratio 4 in equal 4u fingers
* their mismatch sets the spread of the hysteresis: 2 um length halves the current mismatch
* of 1 um at twice the area, and the ratio in whole fingers cancels narrow-width effects
* the ratio of 4 holds the hysteresis above 160 mV at ss_1v14_0c under mismatch with the wide pair
XMD1 a a vssa vssa sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMD2 b b vssa vssa sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMX1 a b vssa vssa sg13_lv_nmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XMX2 b a vssa vssa sg13_lv_nmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* second stage, mirrors of the diode loads at half their W/L into a PMOS mirror
XMO1 c a vssa vssa sg13_lv_nmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMO2 o b vssa vssa sg13_lv_nmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMQ1 c c vdda vdda sg13_lv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMQ2 o c vdda vdda sg13_lv_pmos w=2u l=0.5u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* inverters to logic levels
XMN3 n o vssa vssa sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMP3 n o vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMN4 mod n vssa vssa sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMP4 mod n vdda vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMN5 modb mod vssa vssa sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMP5 modb mod vdda vdda sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
.ends cowrie_comparator
