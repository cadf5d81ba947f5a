operating points of the receiver from darkness to 200 uA of overload, narrow mode
.include benches/supply.sp

* the leaf cells wired as in rx
XBIAS VDDAP VDDDP 0 IREF EN BOOST_LV VDDSW VBN BOOST BOOSTB bias
XCORE VDDSW 0 VBN IN INJ VDATA VREF CP CN E core
XINTEG VDDSW 0 VBN BOOST BOOSTB CP CN E INJ integ
XLIM VDDSW 0 VBN VREF VDATA OUTP OUTN lim
XWIN IN 0 cparasitic c=30f
XWDATA VDATA 0 cparasitic c=25f
XWREF VREF 0 cparasitic c=25f
XWINJ INJ 0 cparasitic c=20f
XWOUTP OUTP 0 cparasitic c=15f
XWOUTN OUTN 0 cparasitic c=15f
COUTP OUTP 0 0.2p
COUTN OUTN 0 0.2p

VEN ENS 0 {vddd}
REN ENS EN 50
VBST BSTS 0 0
RBST BSTS BOOST_LV 50
IIN 0 IN dc 0

* savecurrents puts every npn13G2 collector current into the raw files, which
* tells the post script which transistors conduct
.option savecurrents


* starting guesses for the bias logic with EN high, the rails and the loop; without
* them Newton often fails in the logic's high-gain chains
.nodeset v(xbias.enable)={vdd} v(xbias.enable_n)=0 v(xbias.en_left)=0 v(xbias.en_right)={vdd}
.nodeset v(xbias.vbn_keep)={vdd} v(xbias.vbn_drop)=0 v(xbias.ready)={vdd} v(xbias.settled)={vdd}
.nodeset v(xbias.ramp)=0 v(xbias.open)={vdd} v(xbias.open_n)=0 v(xbias.header_gate)=0
.nodeset v(xbias.drain)=0 v(xbias.drain_n)={vdd} v(xbias.kick_n)={vdd} v(xbias.rail_low)=0
.nodeset v(vddsw)={vdd-0.025} v(vbn)={0.832-0.39*(vdd-2.5)}
.nodeset v(vdata)=1.5 v(vref)=1.5 v(e)=1.2 v(xinteg.vo)=1.5
.control
set num_threads=1
optran 1 1 1 0 10u 0

* light ramps from darkness to 200 uA, each point starting from the last
set before = $curplot
dc iin 0 200u 10u
strcmp same $curplot $before
set solved = 0
if $same <> 0
  if length(vbn) > 20
    set solved = 1
  end
end
if $solved = 0
  echo "error: the sweep did not converge"
  quit 1
end
write op_overload.raw
.endc
.end
