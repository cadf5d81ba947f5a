operating points of the receiver from darkness to 200 uA of overload, narrow mode

* The supplies and EN hold their dc values in the sweep and ramp in the transient
* that gives its first point its starting values.
VDDA VDDA 0 dc {vdd} pwl(0 0 50n {vdd})
VDDD VDDD 0 dc {vddd} pwl(0 0 50n {vddd})
IREFSET PREF 0 dc 50u pwl(0 0 50n 50u)
.include benches/reference.sp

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

VEN ENS 0 dc {vddd} pwl(0 0 100n 0 100.1n {vddd})
REN ENS EN 50
VBST BSTS 0 dc 0 pwl(0 0 100n 0 100.1n {vddd} 1.5u {vddd} 1.5001u 0)
RBST BSTS BOOST_LV 50
IIN 0 IN dc 0

* savecurrents puts every npn13G2 collector current into the raw files, which
* tells the post script which transistors conduct
.option savecurrents


.control
set num_threads=1

* starting values from the ramped power-up in darkness, boost until 1.5 us
* At 125 C the junction guess of ngspice's VBIC lies far above the circuit's
* currents, so the sweep's first point starts from this transient's node values
* with every npn13G2 off, in a deck that warm_start.py writes and source loads.
* Steps of at most 1 ns, about one gate delay of the bias logic. With 5 ns a single
* step spanned the header's opening, and the transient stopped there at the cold corners.
save vbn
stop when time = 2u
tran 1n 2.1u 0 1n uic
wrnodev start.ic
listing e > elements.txt
shell python3 $ROOT/tools/warm_start.py run.sp start.ic elements.txt warm.sp
source warm.sp
if $?warm_start = 0
  echo "error: the deck with the starting values did not load"
  quit 1
end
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
