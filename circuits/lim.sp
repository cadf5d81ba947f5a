* first-pair unit cell
.subckt lim_unit C B E VSS
* Self-heating is off because it stalls the 125 C operating point. It adds under 2 K here.
XQ C B E VSS npn13G2 Nx=1 selft=0 ; smallest emitter keeps the input capacitance down
.ends lim_unit

.subckt lim VDDSW VSS VBN INP INN OUTP OUTN

* Input resistors. The neutralised first stage (below) presents a negative
* conductance at its inputs above a few GHz, from the lag of the in-phase output
* that the neutralising capacitors return. With the signal TIA clamped under 200 uA
* at ss_cold, VDATA and the limiter then held a 5.2 GHz oscillation of 130 mV peak to
* peak (the stress run stalled on it). 200 ohm in series makes the input passive there;
* without them, or with 150 ohm, the same step rang or oscillated.
XRSp INP inp_i VSS rppd w=1.5u l=1u b=0 ; 200 ohm
XRSn INN inn_i VSS rppd w=1.5u l=1u b=0 ; 200 ohm

* stage 1: sixteen separate units a side, so the kit's per-instance area draw averages to about 4 mV at 3 sigma
X1p1 mid_p inp_i tail1 VSS lim_unit
X1p2 mid_p inp_i tail1 VSS lim_unit
X1p3 mid_p inp_i tail1 VSS lim_unit
X1p4 mid_p inp_i tail1 VSS lim_unit
X1p5 mid_p inp_i tail1 VSS lim_unit
X1p6 mid_p inp_i tail1 VSS lim_unit
X1p7 mid_p inp_i tail1 VSS lim_unit
X1p8 mid_p inp_i tail1 VSS lim_unit
X1p9 mid_p inp_i tail1 VSS lim_unit
X1p10 mid_p inp_i tail1 VSS lim_unit
X1p11 mid_p inp_i tail1 VSS lim_unit
X1p12 mid_p inp_i tail1 VSS lim_unit
X1p13 mid_p inp_i tail1 VSS lim_unit
X1p14 mid_p inp_i tail1 VSS lim_unit
X1p15 mid_p inp_i tail1 VSS lim_unit
X1p16 mid_p inp_i tail1 VSS lim_unit
X1n1 mid_n inn_i tail1 VSS lim_unit
X1n2 mid_n inn_i tail1 VSS lim_unit
X1n3 mid_n inn_i tail1 VSS lim_unit
X1n4 mid_n inn_i tail1 VSS lim_unit
X1n5 mid_n inn_i tail1 VSS lim_unit
X1n6 mid_n inn_i tail1 VSS lim_unit
X1n7 mid_n inn_i tail1 VSS lim_unit
X1n8 mid_n inn_i tail1 VSS lim_unit
X1n9 mid_n inn_i tail1 VSS lim_unit
X1n10 mid_n inn_i tail1 VSS lim_unit
X1n11 mid_n inn_i tail1 VSS lim_unit
X1n12 mid_n inn_i tail1 VSS lim_unit
X1n13 mid_n inn_i tail1 VSS lim_unit
X1n14 mid_n inn_i tail1 VSS lim_unit
X1n15 mid_n inn_i tail1 VSS lim_unit
X1n16 mid_n inn_i tail1 VSS lim_unit

* The cascode bases sit near VDDSW, so the units keep VDDSW - CM of Vce over the whole
* 1.3 to 1.9 V input range. Their self-heating is off for the same reason as in the
* units, and it adds about 1 K.
XC1p out1n cb1 mid_p VSS npn13G2 Nx=10 selft=0 ; largest emitter keeps the units' miller capacitance low
XC1n out1p cb1 mid_n VSS npn13G2 Nx=10 selft=0 ; largest emitter keeps the units' miller capacitance low

* The cascode base is held at most two diode drops above the common emitter, so the
* units' Vce stays near one Vbe when the input common mode is low (hot corners, and
* VDATA under 200 uA, where VDDSW - CM reached 1.47 V at DC and 1.65 V after a step).
* Where two drops do not fit under VDDSW (the cold corners and the top of the input
* range) the diodes carry no current and the bases sit on VDDSW as before.
XRCB VDDSW cb1 VSS rppd w=1u l=19u ; 5 kOhm, 7 uA of cascode base current drops 35 mV at ss_cold
XDCB1 cb1 cb1 dcb1 VSS npn13G2 Nx=1 selft=0
XDCB2 dcb1 dcb1 tail1 VSS npn13G2 Nx=1 selft=0
XCCB cb1 VDDSW cap_cmim w=18u l=18u ; 0.5 pF keeps the cascode bases on VDDSW at high frequency
XR1p top1 out1p VSS rppd w=3u l=1.4u b=0 ; 142 ohm, 0.28 V swing at 2 mA
XR1n top1 out1n VSS rppd w=3u l=1.4u b=0 ; 142 ohm, 0.28 V swing at 2 mA
XR1c VDDSW top1 VSS rppd w=5u l=0.74u b=0 ; 51 ohm, 0.1 V common-mode drop for the stage-2 headroom
XM1 tail1 VBN VSS VSS sg13_hv_nmos w=20u l=1u ng=4 m=40 as=5.2p ad=5.2p ps=42u pd=42u ; 2 mA

* The units' Miller capacitance is cancelled through the in-phase stage-1 output,
* sized for about 50 fF per input at tt. Larger caps peak at the cold corners.
XN1p inp_i out1p cap_cmim w=3.2u l=3.2u ; 15 fF
XN1n inn_i out1n cap_cmim w=3.2u l=3.2u ; 15 fF

* stage 2
XQ2p1 out2n out1p tail2 VSS npn13G2 Nx=5 selft=0 ; two draws a side for a lower offset
XQ2p2 out2n out1p tail2 VSS npn13G2 Nx=5 selft=0 ; two draws a side for a lower offset
XQ2n1 out2p out1n tail2 VSS npn13G2 Nx=5 selft=0 ; two draws a side for a lower offset
XQ2n2 out2p out1n tail2 VSS npn13G2 Nx=5 selft=0 ; two draws a side for a lower offset
XR2p top2 out2p VSS rppd w=3u l=1.706u b=0 ; 168 ohm, 0.3 V swing at 1.8 mA
XR2n top2 out2n VSS rppd w=3u l=1.706u b=0 ; 168 ohm, 0.3 V swing at 1.8 mA
XR2c VDDSW top2 VSS rppd w=6u l=2u b=0 ; 97 ohm, 0.17 V common-mode drop for the stage-3 headroom
XM2 tail2 VBN VSS VSS sg13_hv_nmos w=20u l=1u ng=4 m=36 as=5.2p ad=5.2p ps=42u pd=42u ; 1.8 mA
XN2p out1p out2p cap_cmim w=3.5u l=3.5u ; 18 fF, one stage-2 collector-base capacitance
XN2n out1n out2n cap_cmim w=3.5u l=3.5u ; 18 fF, one stage-2 collector-base capacitance

* stage 3
XQ3p1 OUTN out2p tail3 VSS npn13G2 Nx=10 selft=0 ; two a side keep re loss low at 1.9 mA
XQ3p2 OUTN out2p tail3 VSS npn13G2 Nx=10 selft=0 ; two a side keep re loss low at 1.9 mA
XQ3n1 OUTP out2n tail3 VSS npn13G2 Nx=10 selft=0 ; two a side keep re loss low at 1.9 mA
XQ3n2 OUTP out2n tail3 VSS npn13G2 Nx=10 selft=0 ; two a side keep re loss low at 1.9 mA
XR3p VDDSW OUTP VSS rppd w=10u l=4.826u b=0 ; 132 ohm, 0.5 V swing at 3.8 mA
XR3n VDDSW OUTN VSS rppd w=10u l=4.826u b=0 ; 132 ohm, 0.5 V swing at 3.8 mA
XM3 tail3 VBN VSS VSS sg13_hv_nmos w=20u l=1u ng=4 m=76 as=5.2p ad=5.2p ps=42u pd=42u ; 3.8 mA
XN3p out2p OUTP cap_cmim w=5u l=5u ; 37 fF, two stage-3 collector-base capacitances
XN3n out2n OUTN cap_cmim w=5u l=5u ; 37 fF, two stage-3 collector-base capacitances

.ends lim
