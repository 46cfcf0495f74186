* references and common mode, each through its pin impedance
vrefp_source refp_source 0 0.5
rrefp refp_source vrefp 100
crefp vrefp 0 20p
vrefn_source refn_source 0 0.2
rrefn refn_source vrefn 100
crefn vrefn 0 20p
vcm_source cm_source 0 0.35
rcm cm_source vcm 100
ccm vcm 0 20p
