transimpedance, bandwidth and low cut-off in narrow mode
.include benches/supply.sp
.include circuits/rx.sp

XRX VDDAP VDDDP 0 IN IREF EN BOOST_LV OUTP OUTN rx
COUTP OUTP 0 0.2p
COUTN OUTN 0 0.2p
VEN ENS 0 {vddd}
REN ENS EN 50
VBST BSTS 0 0
RBST BSTS BOOST_LV 50
IIN 0 IN dc 20u ac 1


* starting guesses for the bias logic with EN high, the rails and the loop; without
* them Newton often fails in the logic's high-gain chains
.nodeset v(xrx.xbias.enable)={vdd} v(xrx.xbias.enable_n)=0 v(xrx.xbias.en_left)=0 v(xrx.xbias.en_right)={vdd}
.nodeset v(xrx.xbias.vbn_keep)={vdd} v(xrx.xbias.vbn_drop)=0 v(xrx.xbias.ready)={vdd} v(xrx.xbias.settled)={vdd}
.nodeset v(xrx.xbias.ramp)=0 v(xrx.xbias.open)={vdd} v(xrx.xbias.open_n)=0 v(xrx.xbias.header_gate)=0
.nodeset v(xrx.xbias.drain)=0 v(xrx.xbias.drain_n)={vdd} v(xrx.xbias.kick_n)={vdd} v(xrx.xbias.rail_low)=0
.nodeset v(xrx.vddsw)={vdd-0.025} v(xrx.vbn)={0.832-0.39*(vdd-2.5)}
.nodeset v(xrx.vdata)=1.5 v(xrx.vref)=1.5 v(xrx.e)=1.2 v(xrx.xinteg.vo)=1.5
.control
set num_threads=1
optran 1 1 1 0 10u 0
* 150 Newton iterations a gmin step: of the settings tried, the one with which every
* operating point of this deck solved at all five corners (Design notes,
* operating points at the hot corners); a fresh solve at 125 C stays fragile
option itl2=150
foreach light 5u 20u 60u
  alter iin dc = $light
  set before = $curplot
  ac dec 40 1e3 1e10
  strcmp same $curplot $before
  set solved = 0
  if $same <> 0
    if length(xrx.vdata) = 281
      set solved = 1
    end
  end
  if $solved = 0
    echo "error: no operating point for $light"
    quit 1
  end
  let zt100 = -1
  let zmid = -1
  let fhigh = -1
  let flow = -1
  let zt = abs(v(xrx.vdata)-v(xrx.vref))
  let ztdb = db(zt)
  meas ac zt100 find zt at=100e6
  meas ac zmid find ztdb at=20e6
  let edge = zmid-3
  meas ac fhigh when ztdb=edge cross=last
  meas ac flow when ztdb=edge cross=1
  let zk = zt100/1000
  let bw = fhigh/1e9
  let fl = flow/1e3
  echo "light $light"
  echo "zt_kohm = $&zk"
  echo "bw_ghz = $&bw"
  echo "f_low_khz = $&fl"
end
.endc
.end
