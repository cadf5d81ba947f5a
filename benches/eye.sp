limited eye over PRBS-7 from power-down, wake-up and settled loop
.include benches/supply_ramp.sp
.include circuits/rx_top.sp
.include build/stim/eye_prbs7.sp

XTOP VDDAP VDDDP 0 IN IREF EN CLK READY OUTP OUTN rx_top
COUTP OUTP 0 0.2p
COUTN OUTN 0 0.2p
CREADY READY 0 20f

VEN ENS 0 pulse(0 {vddd} 100n 100p 100p 10u 20u)
REN ENS EN 50
VCLK CLKS 0 pulse(0 {vddd} 2n 100p 100p 3.9n 8n)
RCLK CLKS CLK 50

.control
set num_threads=1
set xtrtol=7
* The transient runs at a reltol of 5e-4, which takes 1.5 times fewer time points
* than the configuration's 1e-4 and gave the same figures within 0.2 % at every
* corner (design notes, transient tolerance). The stress parts keep 1e-4.
option reltol=5e-4
save v(outp) v(outn) i(vama) i(vamd) v(ready) v(vddd)
tran 10p 1.51u 0 0.25n uic
meas tran ia avg i(vama) from=1.2u to=1.5048u
meas tran id avg i(vamd) from=1.2u to=1.5048u
let half = 0.5*vecmax(v(vddd))
meas tran tready when v(ready)=$&half rise=1
let trns = tready*1e9
echo "ready_at_ns = $&trns"
let idd = 1000*(ia+id)
echo "idd_ma = $&idd"
let outd = v(outp)-v(outn)
wrdata eye.txt outd
.endc
.end
