device stress through power-down with light, EN glitches, wake-up, overload, darkness and power-down
.include benches/supply.sp
.include circuits/rx_top.sp

XTOP VDDAP VDDDP 0 IN IREF EN CLK READY OUTP OUTN rx_top
COUTP OUTP 0 0.2p
COUTN OUTN 0 0.2p
CREADY READY 0 20f

* EN: high glitches of 30 and 300 ns, wake, low glitches of 5, 20 and 100 ns
* (the last one restarts the wake-up), power-down, then a wake under 200 uA
VEN ENS 0 pwl(0 0 150n 0 150.1n {vddd} 180n {vddd} 180.1n 0
+ 300n 0 300.1n {vddd} 600n {vddd} 600.1n 0
+ 800n 0 800.1n {vddd}
+ 1.8u {vddd} 1.8001u 0 1.805u 0 1.8051u {vddd}
+ 2.0u {vddd} 2.0001u 0 2.02u 0 2.0201u {vddd}
+ 2.2u {vddd} 2.2001u 0 2.3u 0 2.3001u {vddd}
+ 3.7u {vddd} 3.7001u 0 4.0u 0 4.0001u {vddd})
REN ENS EN 50
VCLK CLKS 0 pulse(0 {vddd} 2n 100p 100p 3.9n 8n)
RCLK CLKS CLK 50

* light: 60 uA in power-down and wake, 200 uA overload while on, darkness,
* 200 uA again in power-down and through the second wake. The run starts at
* 20 uA because that power-down operating point converges at every corner,
* while the dark one fails at ss_hot and the one at 60 uA fails at ss_hot too.
IIN 0 IN pwl(0 20u 20n 60u 3.2u 60u 3.201u 200u 3.5u 200u 3.501u 0 3.9u 0 3.901u 200u 4.9u 200u)

.control
set num_threads=1
set xtrtol=7
tran 0.1n 4.9u 0 2n
write stress.raw
.endc
.end
