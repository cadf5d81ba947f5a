residual offset with the loop settled in narrow mode
.include benches/supply.sp

* the leaf cells wired as in rx, with an ammeter at INJ
XBIAS VDDAP VDDDP 0 IREF EN BOOST_LV VDDSW VBN BOOST BOOSTB bias
XCORE VDDSW 0 VBN IN INJC VDATA VREF CP CN E core
XINTEG VDDSW 0 VBN BOOST BOOSTB CP CN E INJI integ
XLIM VDDSW 0 VBN VREF VDATA OUTP OUTN lim
XWIN IN 0 cparasitic c=30f
XWDATA VDATA 0 cparasitic c=25f
XWREF VREF 0 cparasitic c=25f
XWINJ INJC 0 cparasitic c=20f
XWOUTP OUTP 0 cparasitic c=15f
XWOUTN OUTN 0 cparasitic c=15f
COUTP OUTP 0 0.2p
COUTN OUTN 0 0.2p

VINJ INJI INJC dc 0
VEN ENS 0 {vddd}
REN ENS EN 50
VBST BSTS 0 0
RBST BSTS BOOST_LV 50
IIN 0 IN dc {iavg}

.control
set num_threads=1
optran 1 1 1 0 10u 0

* the temperature climbs to the corner's from near -40 C in 5 C steps, each point
* starting from the last, because a fresh solve converges on every sample when cold
* but not at 27 C or 125 C. ngspice solves the first three points of the sweep
* afresh, so the steps stay short to keep those three cold. a gmin step gets 200
* newton iterations, since 100 and 150 left samples unsolved.
option itl2=200
let corner = $temp
let steps = floor((corner+40)/5)
let points = steps+1
set before = $curplot
if steps > 0
  let start = corner-5*steps
  dc temp $&start $&corner 5
else
  op
end
strcmp same $curplot $before
set solved = 0
if $same <> 0
  if length(vdata) = points
    set solved = 1
  end
end
if $solved = 0
  echo "error: no operating point at $&corner C"
  quit 1
end

let offset = 1000*(v(vdata)-v(vref))
let injection = 1e6*i(vinj)
if points > 1
  let off = offset[steps]
  let inj = injection[steps]
else
  let off = offset
  let inj = injection
end
echo "offset_mv = $&off"
echo "injection_ua = $&inj"
.endc
.end
