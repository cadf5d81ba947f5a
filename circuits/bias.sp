.subckt bias VDDA VDDD VSS IREF EN BOOST_LV VDDSW VBN BOOST BOOSTB

* input inverters on vddd
* Thick-oxide devices: an input edge couples into a thin-oxide inverter's output
* before it turns, which put 1.32 V across the lv devices at ff_cold (VDDD 1.26 V).
* At twice the clock gate's input inverter: with its size (2 um and 1 um) the stress
* run's restart part stopped at ss_cold on a time step too small in the signal TIA's
* gain transistor, at the first clock edge after EN rose again (654.1 ns).
xenp enable_lv_n EN VDDD VDDD sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ drives one level-shifter gate
xenn enable_lv_n EN VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice the clock gate's, for the edge at ss_cold
xbop boost_lv_n BOOST_LV VDDD VDDD sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ drives one level-shifter gate
xbon boost_lv_n BOOST_LV VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice the clock gate's, for the edge at ss_cold

* en level shifter
xesn1 en_left EN VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ overpowers the cross pair at 1.14 v gate, ss_cold
xesn2 en_right enable_lv_n VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same as its twin
xesp1 en_left en_right VDDA VDDA sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak, loses to the nmos at every corner
xesp2 en_right en_left VDDA VDDA sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ same as its twin
xeip1 enable en_left VDDA VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic, small gate loads
xein1 enable en_left VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic, small gate loads
xeip2 enable_n en_right VDDA VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirrors the enable inverter
xein2 enable_n en_right VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ mirrors the enable inverter

* rail low detector
* The nmos is made strong, so rail_low rises only once VDDSW is below about 0.7 V.
xrlp rail_low VDDSW VDDA VDDA sg13_hv_pmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak, pulls the trip point down to vth
xrln rail_low VDDSW VSS VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ strong against the weak pmos

* vbn keep
* VBN is held while EN is high, while VDDSW is up and until the header is confirmed off.
xkpa vbn_keep enable_n VDDA VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic
xkpb vbn_keep rail_low VDDA VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic
xkpc vbn_keep drain VDDA VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic
xkna vbn_keep enable_n keep_stack1 VSS sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ three in series
xknb keep_stack1 rail_low keep_stack2 VSS sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ three in series
xknc keep_stack2 drain VSS VSS sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ three in series
xdip vbn_drop vbn_keep VDDA VDDA sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives the vbn pull-down gate
xdin vbn_drop vbn_keep VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives the vbn pull-down gate

* reference
xref VBN VBN VSS VSS sg13_hv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ 50 ua reference, tails copy it at l=1u
xsw VBN vbn_keep IREF VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ under 0.1 v drop at 50 ua
xpdv VBN vbn_drop VSS VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ empties 4.6 pf in a few ns

* vbn detector
* sense falls once the copy carries about half of its final 20 uA.
xdet sense VBN VSS VSS sg13_hv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ two fifths of the reference
xrdet VDDA sense VSS rppd w=0.5u l=47u b=4 $ 125 kohm, 10 ua at the inverter trip
xdrs sense vbn_keep VDDA VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ clears the detector as vbn drops
xrdp ready sense VDDA VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic
xrdn ready sense VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic

* start-up kick
xkkpa kick_n vbn_keep VDDA VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic
xkkpb kick_n sense VDDA VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic
xkkna kick_n vbn_keep kick_stack VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ two in series
xkknb kick_stack sense VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ two in series
xkick VBN kick_n VDDA VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 90 to 210 ua, 4.6 pf up in under 30 ns

* settling delay
* The ramp is discharged by a vbn copy, so it runs only while vbn is up and tracks the reference.
xrmp ramp ready VDDA VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ fast reset
xrmn ramp ready ramp_stack VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch, small drop next to the copy
xrmc ramp_stack VBN VSS VSS sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 10 ua copy of the reference
xcramp ramp VSS cap_cmim w=11.5u l=11.5u $ 0.2 pf, about 25 ns to the inverter trip
xstp settled ramp VDDA VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic
xstn settled ramp VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic

* header control
xopa open_n enable VDDA VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic
xopb open_n ready VDDA VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic
xopc open_n settled VDDA VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic
xona open_n enable open_stack1 VSS sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ three in series
xonb open_stack1 ready open_stack2 VSS sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ three in series
xonc open_stack2 settled VSS VSS sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ three in series
xhmp open open_n VDDA VDDA sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ taper into the header driver
xhmn open open_n VSS VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ taper, turns the driver pmos on fast
xhdp header_gate open VDDA VDDA sg13_hv_pmos w=96u l=0.4u ng=8 as=21.84p ad=18.24p ps=123.6u pd=99.04u $ closes the header in about 2 ns
xhdn header_gate open header_sink VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ switch only, the copy below sets the current
xhdc header_sink VBN VSS VSS sg13_hv_nmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u $ 100 ua copy of the reference

* header
* Twenty devices of eleven fingers: one device of 220 fingers stalls the operating point.
xhdr VDDSW header_gate VDDA VDDA sg13_hv_pmos w=220u l=0.4u ng=11 m=20 as=42.1p ad=41.8p ps=226u pd=224u $ 40 mv at 20 ma at ss_hot, 31 mv at ss_cold
* The gate falls at the copy's current into the miller capacitor, so VDDSW rises at
* about 0.04 V/ns, slow enough for each TIA's cascode bias (50 uA into 0.5 pF) to follow.
xhcm header_gate VDDSW cap_cmim w=36u l=36u $ 2 pf

* rail pull-down
* The header gate input is skewed high, so the pull-down and the vbn release both wait for the header to turn off.
xdrpa drain_n open_n VDDA VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic
xdrpb drain_n header_gate VDDA VDDA sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ strong, raises the trip point
xdrna drain_n open_n drain_stack VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ two in series
xdrnb drain_stack header_gate VSS VSS sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak, raises the trip point
xdgp drain drain_n VDDA VDDA sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ drives the pull-down gate
xdgn drain drain_n VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives the pull-down gate
xpds VDDSW drain VSS VSS sg13_hv_nmos w=40u l=0.45u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u $ empties tens of pf once the loads stop

* boost level shifter
xbsn1 boost_left BOOST_LV VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ overpowers the cross pair at 1.14 v gate, ss_cold
xbsn2 boost_right boost_lv_n VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same as its twin
xbsp1 boost_left boost_right VDDA VDDA sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak, loses to the nmos at every corner
xbsp2 boost_right boost_left VDDA VDDA sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ same as its twin

* boost outputs on vddsw
xbop1 BOOST boost_left VDDSW VDDSW sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 100 ff in about 1 ns
xbon1 BOOST boost_left VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 100 ff in about 1 ns
xbop2 BOOSTB boost_right VDDSW VDDSW sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matches boost
xbon2 BOOSTB boost_right VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches boost

.ends bias
