stress part: 200 uA in power-down, the wake under 200 uA, darkness and overload while on, power-down
.include benches/supply_ramp.sp
.include circuits/rx_top.sp

XTOP VDDAP VDDDP 0 IN IREF EN CLK READY OUTP OUTN rx_top
COUTP OUTP 0 0.2p
COUTN OUTN 0 0.2p
CREADY READY 0 20f

VEN ENS 0 pwl(0 0 150n 0 150.1n {vddd} 1.6u {vddd} 1.6001u 0)
REN ENS EN 50
VCLK CLKS 0 pulse(0 {vddd} 102n 100p 100p 3.9n 8n)
RCLK CLKS CLK 50

* 200 uA in power-down and through the wake, darkness once READY is up (1016 ns
* at the latest), 200 uA again from darkness, then darkness through the power-down.
IIN 0 IN pwl(0 0 50n 0 100n 200u 1.1u 200u 1.101u 0 1.25u 0 1.251u 200u
+ 1.5u 200u 1.501u 0)

.control
set num_threads=1
set xtrtol=7
tran 0.1n 1.675u 0 2n uic
write overload.raw

* darkness must find READY up
let tready = -1
meas tran tready when v(ready)=0.5 rise=1
if tready < 0 | tready > 1.1e-6
  echo "error: READY did not rise before the darkness at 1.1 us"
  quit 1
end
.endc
.end
