transimpedance, bandwidth and low cut-off in narrow mode
.include circuits/rx.sp

* The supplies and EN hold their dc values in the ac analyses and ramp in the
* transient that gives the operating point its starting values.
VDDA VDDA 0 dc {vdd} pwl(0 0 50n {vdd})
VDDD VDDD 0 dc {vddd} pwl(0 0 50n {vddd})
IREFSET PREF 0 dc 50u pwl(0 0 50n 50u)
.include benches/reference.sp

XRX VDDAP VDDDP 0 IN IREF EN BOOST_LV OUTP OUTN rx
COUTP OUTP 0 0.2p
COUTN OUTN 0 0.2p
VEN ENS 0 dc {vddd} pwl(0 0 100n 0 100.1n {vddd})
REN ENS EN 50
VBST BSTS 0 dc 0 pwl(0 0 100n 0 100.1n {vddd} 1.5u {vddd} 1.5001u 0)
RBST BSTS BOOST_LV 50
IIN 0 IN dc 20u ac 1


.control
set num_threads=1

* starting values from the ramped power-up, boost until 1.5 us
* At 125 C the junction guess of ngspice's VBIC lies far above the circuit's
* currents, so every solve starts from this transient's node values with every
* npn13G2 off, in a deck that warm_start.py writes and source loads.
* Steps of at most 1 ns, about one gate delay of the bias logic. With 5 ns a single
* step spanned the header's opening, and the transient stopped there at the cold corners.
save xrx.vdata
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
* the cold corners still need gmin stepping from the warm start
optran 1 1 1 0 10u 0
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
  wrdata zt_{$light}.txt zt
  echo "light $light"
  echo "zt_kohm = $&zk"
  echo "bw_ghz = $&bw"
  echo "f_low_khz = $&fl"
end
.endc
.end
