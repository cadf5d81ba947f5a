extracted core in the receiver: offset loop and TIA stability, Tian's probe at INJ
.include benches/supply.sp
.include circuits/bias.sp
.include circuits/integ.sp
.include circuits/lim.sp

* The core is the only cell of this configuration, so its next stages and the bias
* come from their schematics, wired as in rx with the probe between integ and core
* at INJ. The core's own nets get no wire loads, because the extraction carries them.
XBIAS VDDAP VDDDP 0 IREF EN BOOST_LV VDDSW VBN BOOST BOOSTB bias
XCORE VDDSW 0 VBN IN INJC VDATA VREF CP CN E core
XINTEG VDDSW 0 VBN BOOST BOOSTB CP CN E INJI integ
XLIM VDDSW 0 VBN VREF VDATA OUTP OUTN lim
XWOUTP OUTP 0 cparasitic c=15f
XWOUTN OUTN 0 cparasitic c=15f
COUTP OUTP 0 0.2p
COUTN OUTN 0 0.2p

VPROBE INJI INJC dc 0 ac 0
IPROBE 0 INJC dc 0 ac 0
VEN ENS 0 {vddd}
REN ENS EN 50
VBST BSTS 0 {vddd}
RBST BSTS BOOST_LV 50
IIN 0 IN dc 20u ac 0

.nodeset v(xbias.enable)={vdd} v(xbias.enable_n)=0 v(xbias.en_left)=0 v(xbias.en_right)={vdd}
.nodeset v(xbias.vbn_keep)={vdd} v(xbias.vbn_drop)=0 v(xbias.ready)={vdd} v(xbias.settled)={vdd}
.nodeset v(xbias.ramp)=0 v(xbias.open)={vdd} v(xbias.open_n)=0 v(xbias.header_gate)=0
.nodeset v(xbias.drain)=0 v(xbias.drain_n)={vdd} v(xbias.kick_n)={vdd} v(xbias.rail_low)=0
.nodeset v(vddsw)={vdd-0.025} v(vbn)={0.832-0.39*(vdd-2.5)}
.nodeset v(vdata)=1.5 v(vref)=1.5 v(e)=1.2 v(xinteg.vo)=1.5
.control
set num_threads=1
optran 1 1 1 0 10u 0
* The receiver's setting solves every point at tt and ss_cold on the extraction but
* loses 20 uA in boost at ff_cold. Steps of 100 with 100 Newton iterations a step
* solve ff_cold and tt, and tt in less time, but lose ss_cold. The supply tells
* the slow corners apart.
let supply = @vdda[dc]
if supply > 2.45
  option itl2=100 gminfactor=100
else
  option itl2=200 gminfactor=1e5
end

* loop gain, boost then narrow
* In narrow mode the current injection at INJ runs up to 20 GHz and also gives the
* dummy's closed-loop response, which saves one solve a light level.
foreach mode 1 0
  foreach light 5u 20u 60u
    if $mode = 0
      alter vbst dc = 0
      set stop = 2e10
    else
      set stop = 1e9
    end
    alter iin dc = $light
    alter iin acmag = 0
    alter vprobe acmag = 1
    alter iprobe acmag = 0
    set before = $curplot
    ac dec 40 1e3 $stop
    strcmp same $curplot $before
    set solved = 0
    if $same <> 0
      if length(inji) > 240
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
    ac dec 40 1e3 $stop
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
    echo "boost $mode light $light crossover_khz $&fck"
    echo "loop_pm_deg = $&pm"

    * closed-loop peaking of the dummy at INJ
    * The peak is taken over the samples from the 100 MHz reference on, so it is
    * never below the reference and a flat response reads exactly 0 dB.
    if $mode = 0
      let response = db(abs(v(xcore.vdummy)))
      let freq = real(frequency)
      let first = 0
      while freq[first] < 99.9e6
        let first = first+1
      end
      let last = length(response)-1
      let band = response[first,last]
      let peaking = vecmax(band)-response[first]
      echo "dummy light $light"
      echo "tia_peaking_db = $&peaking"
    end
  end
end

* closed-loop peaking of the signal TIA at IN, narrow mode
alter vbst dc = 0
alter vprobe acmag = 0
alter iprobe acmag = 0
alter iin acmag = 1
foreach light 5u 20u 60u
  alter iin dc = $light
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
  let response = db(abs(v(vdata)))
  let freq = real(frequency)
  let first = 0
  while freq[first] < 99.9e6
    let first = first+1
  end
  let last = length(response)-1
  let band = response[first,last]
  let peaking = vecmax(band)-response[first]
  echo "signal light $light"
  echo "tia_peaking_db = $&peaking"
end
.endc
.end
