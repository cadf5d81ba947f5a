offset loop and TIA stability, Tian's probe at INJ

* The supplies and EN hold their dc values in the ac analyses and ramp in the
* transient that gives the operating points their starting values.
VDDA VDDA 0 dc {vdd} pwl(0 0 50n {vdd})
VDDD VDDD 0 dc {vddd} pwl(0 0 50n {vddd})
IREFSET PREF 0 dc 50u pwl(0 0 50n 50u)
.include benches/reference.sp

* the leaf cells wired as in rx, with the probe between integ and core at INJ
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

VPROBE INJI INJC dc 0 ac 0
IPROBE 0 INJC dc 0 ac 0
VEN ENS 0 dc {vddd} pwl(0 0 100n 0 100.1n {vddd})
REN ENS EN 50
VBST BSTS 0 dc {vddd} pwl(0 0 100n 0 100.1n {vddd} 1.5u {vddd} 1.5001u 0)
RBST BSTS BOOST_LV 50
IIN 0 IN dc 20u ac 0


.control
set num_threads=1

* starting values from the ramped power-up, in boost at 1.4 us and in narrow
* mode at 2 us
* At 125 C the junction guess of ngspice's VBIC lies far above the circuit's
* currents, so every solve starts from these node values with every npn13G2 off,
* in decks that warm_start.py writes and source loads.
* Steps of at most 1 ns, about one gate delay of the bias logic. With 5 ns a single
* step spanned the header's opening, and the transient stopped there at the cold corners.
save inji
stop when time = 1.4u
stop when time = 2u
tran 1n 2.1u 0 1n uic
wrnodev boost.ic
resume
wrnodev narrow.ic
listing e > elements.txt
shell python3 $ROOT/tools/warm_start.py run.sp boost.ic elements.txt boost.sp
shell python3 $ROOT/tools/warm_start.py run.sp narrow.ic elements.txt narrow.sp
source boost.sp
if $?warm_start = 0
  echo "error: the deck with the starting values did not load"
  quit 1
end

* loop gain, boost then narrow
foreach mode 1 0
  if $mode = 0
    unset warm_start
    source narrow.sp
    if $?warm_start = 0
      echo "error: the deck with the starting values did not load"
      quit 1
    end
    alter vbst dc = 0
  end
* gmin stepping from 1e-7 S a node, up to 200 Newton iterations a step, behind
* the warm start
  optran 1 1 1 0 10u 0
  option itl2=200 gminfactor=1e5
  foreach light 5u 20u 60u
    alter iin dc = $light
    alter iin acmag = 0
    alter vprobe acmag = 1
    alter iprobe acmag = 0
    set before = $curplot
    ac dec 40 1e3 1e9
    strcmp same $curplot $before
    set solved = 0
    if $same <> 0
      if length(inji) = 241
        set solved = 1
      end
    end
    if $solved = 0
      echo "error: no operating point for $light in mode $mode"
      quit 1
    end
    let tv = -v(inji)/v(injc)
    set vplot = $curplot
    alter vprobe acmag = 0
    alter iprobe acmag = 1
    ac dec 40 1e3 1e9
    strcmp same $curplot $vplot
    if $same = 0
      echo "error: no operating point for $light in mode $mode"
      quit 1
    end
    let ia = -i(vprobe)
    let ib = 1+i(vprobe)
    let tvv = {$vplot}.tv
    let loop = (tvv*ia-ib)/(tvv*ib+ia+2*ib)
    let loopdb = db(loop)
    let loopph = 180/pi*cph(loop)
    let fc = -1
    let phc = -180
    meas ac fc when loopdb=0
    meas ac phc find loopph when loopdb=0
    let pm = 180+phc
    let fck = fc/1e3
    wrdata loop_{$mode}_{$light}.txt loopdb loopph
    echo "boost $mode light $light crossover_khz $&fck"
    echo "loop_pm_deg = $&pm"
  end
end

* closed-loop peaking of the signal TIA at IN and of the dummy at INJ, narrow mode
* The peak is taken over the samples from the 100 MHz reference on, so it is never
* below the reference and a flat response reads exactly 0 dB.
alter vbst dc = 0
alter vprobe acmag = 0
foreach light 5u 20u 60u
  alter iin dc = $light
  foreach side 0 1
    if $side = 0
      alter iin acmag = 1
      alter iprobe acmag = 0
    else
      alter iin acmag = 0
      alter iprobe acmag = 1
    end
    set before = $curplot
    ac dec 40 1e6 2e10
    strcmp same $curplot $before
    set solved = 0
    if $same <> 0
      if length(vdata) > 100
        set solved = 1
      end
    end
    if $solved = 0
      echo "error: no operating point for $light"
      quit 1
    end
    if $side = 0
      let response = db(abs(v(vdata)))
    else
      let response = db(abs(v(xcore.vdummy)))
    end
    let freq = real(frequency)
    let first = 0
    while freq[first] < 99.9e6
      let first = first+1
    end
    let last = length(response)-1
    let band = response[first,last]
    let peaking = vecmax(band)-response[first]
    if $side = 0
      echo "signal light $light"
    else
      echo "dummy light $light"
    end
    echo "tia_peaking_db = $&peaking"
  end
end
.endc
.end
