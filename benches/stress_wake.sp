stress part: wake-up at 60 uA from power-down, then a 5 ns low glitch once READY is up
.include benches/supply_ramp.sp
.include circuits/rx_top.sp

XTOP VDDAP VDDDP 0 IN IREF EN CLK READY OUTP OUTN rx_top
COUTP OUTP 0 0.2p
COUTN OUTN 0 0.2p
CREADY READY 0 20f

* READY rises 1016 ns at the latest, so the glitch comes at 1.1 us.
VEN ENS 0 pwl(0 0 150n 0 150.1n {vddd} 1.1u {vddd} 1.1001u 0 1.105u 0 1.1051u {vddd})
REN ENS EN 50
VCLK CLKS 0 pulse(0 {vddd} 102n 100p 100p 3.9n 8n)
RCLK CLKS CLK 50

IIN 0 IN pwl(0 0 50n 0 100n 60u)

.control
set num_threads=1
set xtrtol=7
tran 0.1n 1.5u 0 2n uic
write wake.raw

* the glitch must find READY up
let tready = -1
meas tran tready when v(ready)=0.5 rise=1
if tready < 0 | tready > 1.1e-6
  echo "error: READY did not rise before the glitch at 1.1 us"
  quit 1
end
.endc
.end
