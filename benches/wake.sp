wake-up from power-down under a constant 20 uA input
.include benches/supply_ramp.sp
.include circuits/rx_top.sp

XTOP VDDAP VDDDP 0 IN IREF EN CLK READY OUTP OUTN rx_top
COUTP OUTP 0 0.2p
COUTN OUTN 0 0.2p
CREADY READY 0 20f

VEN ENS 0 pulse(0 {vddd} 100n 100p 100p 10u 20u)
REN ENS EN 50
VCLK CLKS 0 pulse(0 {vddd} 2n 100p 100p 3.9n 8n)
RCLK CLKS CLK 50
IIN 0 IN dc 20u

.control
set num_threads=1
set xtrtol=7
* The transient runs at a reltol of 5e-4, which takes 1.5 times fewer time points
* than the configuration's 1e-4 and gave the same figures within 0.2 % at every
* corner (design notes, transient tolerance). The stress parts keep 1e-4.
option reltol=5e-4
save v(xtop.xrx.vdata) v(xtop.xrx.vref) v(ready) v(xtop.boost_lv) v(vddd)
tran 0.2n 5.2u 0 5n uic
let off = 1000*(v(xtop.xrx.vdata)-v(xtop.xrx.vref))
let half = 0.5*vecmax(v(vddd))
let tready = -1
let tboost = -1
meas tran tready when v(ready)=$&half rise=1
meas tran tboost when v(xtop.boost_lv)=$&half fall=1
meas tran offready find off at=tready
meas tran offboost find off at=tboost
meas tran offend find off at=5u
let tr = (tready-100.05e-9)*1e9
let step = abs(offready-offend)
let bstep = abs(offboost-offend)
let tb = (tboost-100.05e-9)*1e9
echo "t_ready_ns = $&tr"
echo "offset_step_mv = $&step"
echo "t_boost_ns = $&tb"
echo "boost_offset_error_mv = $&bstep"
echo "offset_end_mv = $&offend"
wrdata wake.txt off v(ready)

* worst offset after READY, not only at its two ends
let absoff = abs(off)
let offafter = -1
if tready > 0
  meas tran offafter max absoff from=$&tready to=5u
end
if offafter < 0
  echo "error: no offset_after_ready_mv, READY did not rise before 5 us"
  quit 1
end
echo "offset_after_ready_mv = $&offafter"
.endc
.end
