* core, extracted by Magic
.subckt core VDDSW VSS VBN IN INJ VDATA VREF CP CN E
X0 VSS VBN xts_fb VSS sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=1u pre_layout=0
X1 net_28_1_154_91 net_29_6_134_105 VSS rppd l=20.375u w=0.5u b=0
X2 xts_xamp_c1 IN VSS VSS npn13g2 nx=4
X3 CP xpair_bp E VSS npn13g2 nx=1
X4 CN xpair_bn E VSS npn13G2 nx=1
X5 E E VSS npn13g2 nx=1
X6 E E E VSS npn13g2 nx=1
X7 VDATA xts_xamp_vcas xts_xamp_c1 VSS npn13g2 nx=2
Cw0 CN CP 8.52452e-14
Cw1 CN E 1.7212e-13
Cw2 xpair_bp xpair_bn 3.5e-14
Cw3 IN VSS 1.8e-14
Rfloat0 net_n36_1_134_535 0 1e15
.ends core
