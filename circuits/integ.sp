* offset integrator: cascoded pair on resistor loads, narrow and boost transconductors,
* Miller second stage, injection source
.subckt integ VDDSW VSS VBN BOOST BOOSTB CP CN E INJ

* pair tail
XMT E VBN VSS VSS sg13_hv_nmos w=80u l=1u ng=16 as=20.8p ad=20.8p ps=168u pd=168u
* 200 uA in both modes, four times the reference

* pair cascodes and load
XQCP amp_p cascode_base CP VSS npn13G2 Nx=4 selft=0
XQCN amp_n cascode_base CN VSS npn13G2 Nx=4 selft=0
* Without the cascodes the load's gain multiplies the pair's collector-base
* capacitance behind the 10 kOhm inputs and costs 12 degrees at the boost crossover.
XRLP VDDSW amp_p VSS rppd w=4u l=31u
XRLN VDDSW amp_n VSS rppd w=4u l=31u
* 2 kOhm, gain near 8
XRCB VDDSW cascode_base VSS rppd w=1u l=38u
XMCB cascode_base VBN VSS VSS sg13_hv_nmos w=4u l=1u as=1p ad=1p ps=9u pd=9u
* The bases sit 0.1 V below VDDSW. On VDDSW itself the cascodes ran 0.3 V forward
* biased at the collector and the operating points at ss_cold and ff_cold failed.

* pair collector discharge at power-down
XDP VDDSW CP CP VSS sg13_hv_nmos w=10u l=0.45u as=2.6p ad=2.6p ps=20.5u pd=20.5u
XDN VDDSW CN CN VSS sg13_hv_nmos w=10u l=0.45u as=2.6p ad=2.6p ps=20.5u pd=20.5u
* When the rail falls the cascodes turn off, CP and CN are left near 1.7 V and the
* pair's emitters fall under them (1.55 V across the pair at ff_hot). Each device
* is off with its gate on its source in operation, and takes CP or CN down with
* VDDSW once the rail is a threshold below them.

* narrow transconductor, always on
XN1 narrow_diode amp_p narrow_tail VSS sg13_hv_nmos w=20u l=10u as=5.2p ad=5.2p ps=42u pd=42u
XN2 miller amp_n narrow_tail VSS sg13_hv_nmos w=20u l=10u as=5.2p ad=5.2p ps=42u pd=42u
XM1 narrow_diode narrow_diode VDDSW VDDSW sg13_hv_pmos w=2u l=10u as=0.6p ad=0.6p ps=5u pd=5u
XM2 miller narrow_diode VDDSW VDDSW sg13_hv_pmos w=2u l=10u as=0.6p ad=0.6p ps=5u pd=5u
XCD narrow_diode VSS cap_cmim w=8u l=8u
* The mirror is kept small and XCD holds its gate low while VDDSW rises. A gate
* that follows VDDSW up leaves the mirror off, and the 40 nA branch current then
* needs microseconds to pull it down, long after READY.
XNT narrow_tail VBN VSS VSS sg13_hv_nmos w=0.3u l=10u as=0.1p ad=0.1p ps=1.3u pd=1.3u
* about 80 nA, sets the narrow crossover

* boost transconductor, always on
XB1 boost_diode amp_p boost_p VSS sg13_hv_nmos w=40u l=2u ng=4 as=10.4p ad=10.4p ps=84u pd=84u
XB2 boost_out amp_n boost_n VSS sg13_hv_nmos w=40u l=2u ng=4 as=10.4p ad=10.4p ps=84u pd=84u
XRBP boost_p boost_tail VSS rppd w=2u l=31u
XRBN boost_n boost_tail VSS rppd w=2u l=31u
* 4 kOhm degeneration keeps the boost transconductance near a resistor ratio to
* the pair load
XBT boost_tail VBN VSS VSS sg13_hv_nmos w=32u l=1u ng=8 as=8.3p ad=8.3p ps=68u pd=68u
XM3 boost_diode boost_diode VDDSW VDDSW sg13_hv_pmos w=160u l=1u ng=16 as=42p ad=42p ps=336u pd=336u
XM4 boost_out boost_diode VDDSW VDDSW sg13_hv_pmos w=160u l=1u ng=16 as=42p ad=42p ps=336u pd=336u
* XM5's current density, so boost_out sits at the miller level

* boost link and park
XSL miller BOOSTB boost_out VDDSW sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSP boost_out BOOST boost_diode VDDSW sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* The boost path stays biased in narrow mode with boost_out parked on its diode,
* near the level it had in boost, so only the link's own charge reaches miller.

* second stage
XM5 VO miller VDDSW VDDSW sg13_hv_pmos w=160u l=1u ng=16 as=42p ad=42p ps=336u pd=336u
XM6 VO VBN VSS VSS sg13_hv_nmos w=16u l=1u ng=2 as=4p ad=4p ps=34u pd=34u
* 40 uA keeps the output pole and the miller zero well above the boost crossover
XCC miller CZ cap_cmim w=77u l=77u
* 9 pF
XRZ CZ VO VSS rppd w=1u l=15u
* 4 kOhm near 1/gm of the second stage moves the right-half-plane zero out

* injection, resistor-degenerated source over a standing sink
XM7 INJ VO SRC VDDSW sg13_hv_pmos w=200u l=1u ng=20 as=52p ad=52p ps=420u pd=420u
XRS VDDSW SRC VSS rppd w=1u l=16.4u
* 4.3 kOhm sets the transconductance and still passes the 215 uA that 200 uA of
* overload and the standing sink need at ss_cold
XM8 INJ VBN VSS VSS sg13_hv_nmos w=6u l=1u as=1.6p ad=1.6p ps=13u pd=13u
* 15 uA standing sink, so the net injection reaches -15 uA
.ends integ
