* cowrie_comparator: continuous-time comparator with internal hysteresis
.subckt cowrie_comparator vdda vssa inp inn mod modb vbc

* tail from the reference replica, about three times the replica current
* low current density keeps vdsat near 0.14 V, so the tail stays saturated with ss devices and
* bcs resistors at 1.14 V and 85 C, where the replica current is highest and the pair's Vsg largest
XMT t vbc vdda vdda sg13_lv_pmos w=48u l=1u ng=8 as=10.9p ad=9.12p ps=63.6u pd=51u

* input pair in strong inversion, so its overdrive sets the hysteresis
* 2.45u centres the limit cycle between 1.5 and 3.5 MHz over the corners and crossings, extracted
* bulk tied to the source, which keeps the tail saturated at ss_1v14_0c
XMI1 a inn t t sg13_lv_pmos w=2.45u l=1u ng=2 as=0.46p ad=0.83p ps=3.21u pd=6.26u
XMI2 b inp t t sg13_lv_pmos w=2.45u l=1u ng=2 as=0.46p ad=0.83p ps=3.21u pd=6.26u

* diode loads and cross-coupled pair, W ratio 3
XMD1 a a vssa vssa sg13_lv_nmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMD2 b b vssa vssa sg13_lv_nmos w=1u l=1u as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMX1 a b vssa vssa sg13_lv_nmos w=3u l=1u as=0.9p ad=0.9p ps=6.6u pd=6.6u
XMX2 b a vssa vssa sg13_lv_nmos w=3u l=1u as=0.9p ad=0.9p ps=6.6u pd=6.6u

* second stage, mirrors of the diode loads into a PMOS mirror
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
