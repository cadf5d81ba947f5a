block runs for the real-number model: power-up, operating points, ac and steps

* The supplies and EN hold their dc values in the ac analyses and ramp in the
* transient that gives the operating points their starting values.
VDDA VDDA 0 dc {vdd} pwl(0 0 50n {vdd})
VDDD VDDD 0 dc {vddd} pwl(0 0 50n {vddd})
IREFSET PREF 0 dc 50u pwl(0 0 50n 50u)
.include benches/reference.sp

* the leaf cells wired as in rx, with an ammeter between integ and core at INJ
XBIAS VDDAP VDDDP 0 IREF EN BOOST_LV VDDSW VBN BOOST BOOSTB bias
XCORE VDDSW 0 VBN IN INJC VDATA VREF CP CN E core
XINTEG VDDSW 0 VBN BOOST BOOSTB CP CN E INJI integ
XLIM VDDSW 0 VBN VREF VDATA OUTP OUTN lim
XWIN IN 0 cparasitic c=18f
XWDATA VDATA 0 cparasitic c=25f
XWREF VREF 0 cparasitic c=20f
XWINJ INJC 0 cparasitic c=32f
XWOUTP OUTP 0 cparasitic c=15f
XWOUTN OUTN 0 cparasitic c=15f
COUTP OUTP 0 0.2p
COUTN OUTN 0 0.2p
VINJ INJI INJC dc 0

VEN ENS 0 dc {vddd} pwl(0 0 100n 0 100.1n {vddd})
REN ENS EN 50
VBST BSTS 0 dc {vddd} pwl(0 0 100n 0 100.1n {vddd} 2.2u {vddd} 2.2001u 0)
RBST BSTS BOOST_LV 50
IIN 0 IN dc 20u ac 1
IPROBE 0 INJC dc 0 ac 0

* light steps: 20 uA from 1 to 1.4 us in boost, 15 uA from 2.85 us in narrow mode
ISTEP 0 IN dc 0 pwl(0 0 1u 0 1.001u 20u 1.4u 20u 1.401u 0 2.85u 0 2.851u 15u)

.control
set num_threads=1
save vddsw vbn vdata vref xcore.vdummy xinteg.vo xinteg.cz outp outn xlim.out1p xlim.out1n xlim.out2p xlim.out2n vinj#branch

* power-up with EN at 100 ns, boost until 2.2 us, the steps, starting values in
* boost at 2.1 us and in narrow mode at 2.8 us
* Steps of at most 1 ns, as in the ac deck: the header's opening stops a coarser
* transient at the cold corners.
stop when time = 2.1u
stop when time = 2.8u
tran 1n 3.1u 0 1n uic
wrnodev boost.ic
resume
wrnodev narrow.ic
resume
let offset = vdata-vref
let stage1 = xlim.out1p-xlim.out1n
let stage2 = xlim.out2p-xlim.out2n
let stage3 = outp-outn
wrdata powerup.txt vddsw vbn vdata vref xinteg.vo xinteg.cz offset stage1 stage2 stage3
listing e > elements.txt
shell python3 $ROOT/tools/warm_start.py model_blocks.sp boost.ic elements.txt boost.sp
shell python3 $ROOT/tools/warm_start.py model_blocks.sp narrow.ic elements.txt narrow.sp

* boost at 20 uA, then narrow mode at 5, 60 and 20 uA, each with its ac run
foreach mode boost narrow
  unset warm_start
  strcmp boost $mode boost
  if $boost = 0
    source boost.sp
    set lights = ( 20u )
    set acfile = ac_boost.txt
  else
    source narrow.sp
    alter vbst dc = 0
    set lights = ( 5u 60u 20u )
    set acfile = ac_narrow.txt
  end
  if $?warm_start = 0
    echo "error: the deck with the starting values did not load"
    quit 1
  end
  optran 1 1 1 0 10u 0
  option itl2=200 gminfactor=1e5
  foreach light $lights
    alter iin dc = $light
    set before = $curplot
    op
    strcmp same $curplot $before
    if $same = 0
      echo "error: no operating point in $mode at $light"
      quit 1
    end
    let rail = v(vddsw)
    let bias = v(vbn)
    let signal = v(vdata)
    let reference = v(vref)
    let vo = v(xinteg.vo)
    let injection = i(vinj)
    let high = v(outp)
    let low = v(outn)
    echo "op $mode $light vddsw $&rail vbn $&bias vdata $&signal vref $&reference vo $&vo injection $&injection outp $&high outn $&low"
  end
  let miller = @c.xinteg.xcc.c1[capacitance]
  echo "miller $&miller"

  set before = $curplot
  ac dec 40 1e3 1e10
  strcmp same $curplot $before
  if $same = 0
    echo "error: no ac solution in $mode"
    quit 1
  end
  let signal = mag(v(vdata))
  let signal_phase = cph(v(vdata))
  let zt = mag(v(vdata)-v(vref))
  let integ = mag(v(xinteg.vo)/(v(vdata)-v(vref)))
  let integ_phase = cph(v(xinteg.vo)/(v(vdata)-v(vref)))
  let limiter = mag((v(outp)-v(outn))/(v(vref)-v(vdata)))
  wrdata $acfile signal signal_phase zt integ integ_phase limiter
end

* the VREF filter, driven at the dummy's input
alter iin acmag = 0
alter iprobe acmag = 1
set before = $curplot
ac dec 40 1e5 1e10
strcmp same $curplot $before
if $same = 0
  echo "error: no ac solution for the VREF filter"
  quit 1
end
let filter = mag(v(vref)/v(xcore.vdummy))
wrdata ac_filter.txt filter
alter iin acmag = 1
alter iprobe acmag = 0

* the injection's range and the integrator's output limits, with the loop railed
* by light drawn out of IN and by more light than the injection can match
* Each end is reached by a dc sweep from 20 uA, because a railed point far from
* the warm start finds no operating point at 125 C on its own.
set before = $curplot
dc iin 20u -30u -1u
strcmp same $curplot $before
if $same = 0
  echo "error: no dc sweep to -30 uA"
  quit 1
end
let injection = i(vinj)
wrdata sweep_low.txt v(vddsw) v(xinteg.vo) injection

set before = $curplot
dc iin 20u 250u 5u
strcmp same $curplot $before
if $same = 0
  echo "error: no dc sweep to 250 uA"
  quit 1
end
let injection = i(vinj)
wrdata sweep_high.txt v(vddsw) v(xinteg.vo) injection

* the tail bias against the reference current
alter iin dc = 20u
set before = $curplot
dc irefset 40u 60u 5u
strcmp same $curplot $before
if $same = 0
  echo "error: no dc sweep of the reference"
  quit 1
end
wrdata sweep_reference.txt v(vbn)
echo "model_blocks done"
.endc
.end
