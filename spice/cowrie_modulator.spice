* cowrie_modulator: asynchronous sigma-delta modulator
.subckt cowrie_modulator vdda vssa vinp vinn vrefp vrefn vcm mod modb

XBIAS vdda vssa vrefp vrefn vbp vbn vbc cowrie_bias
XINT vdda vssa vinp vinn fbp fbn outp outn vcm vbp vbn cowrie_integrator
* mod rises when outn exceeds outp by the hysteresis, which closes the loop negatively
XCMP vdda vssa outn outp mod modb vbc cowrie_comparator
XDAC vdda vssa mod modb vrefp vrefn fbp fbn cowrie_dac

* wire loads
CWBP vbp vssa 10f
CWBN vbn vssa 10f
CWBC vbc vssa 5f
CWOP outp vssa 5f
CWON outn vssa 5f
CWM mod vssa 5f
CWMB modb vssa 5f
.ends cowrie_modulator
