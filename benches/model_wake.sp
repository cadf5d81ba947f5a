transistor wake-up for the model's comparison, constant 20 uA from power-down
.include benches/supply_ramp.sp
.include circuits/rx_top.sp

XTOP VDDAP VDDDP 0 IN IREF EN CLK READY OUTP OUTN rx_top
COUTP OUTP 0 0.2p
COUTN OUTN 0 0.2p
CREADY READY 0 20f

VEN ENS 0 pulse(0 {vddd} 100n 100p 100p 10u 20u)
REN ENS EN 50
* The bench's clock stops in a low phase at 1.2 us, after READY, because the clock
* gate holds the sequencer still from READY on and each later cycle would cost
* time points only.
VCLK CLKP 0 pulse(0 {vddd} 2n 100p 100p 3.9n 8n)
VCLKON CLKON 0 pwl(0 1 1.2u 1 1.2001u 0)
BCLK CLKS 0 v=v(CLKP)*v(CLKON)
RCLK CLKS CLK 50
IIN 0 IN dc 20u

.control
set num_threads=1
set xtrtol=7
* the wake bench's tolerance (design notes, transient tolerance)
option reltol=5e-4
save v(xtop.xrx.vdata) v(xtop.xrx.vref) v(ready) v(vddd)
tran 0.2n 5.2u 0 5n uic
let offset = v(xtop.xrx.vdata)-v(xtop.xrx.vref)
wrdata wake_offset.txt offset
let half = 0.5*vecmax(v(vddd))
let tready = -1
meas tran tready when v(ready)=$&half rise=1
if tready < 0
  echo "error: READY did not rise"
  quit 1
end
if tready > 1.19e-6
  echo "error: READY rose after the clock stopped"
  quit 1
end
let tr = (tready-100.05e-9)*1e9
let offend = -1
meas tran offend find offset at=5u
let offmv = offend*1000
echo "t_ready_ns = $&tr"
echo "offset_end_mv = $&offmv"
.endc
.end
