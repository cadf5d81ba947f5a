extracted core in the receiver: limited eye over PRBS-7 from power-down, wake-up and settled loop
.include benches/supply_ramp.sp
.include circuits/bias.sp
.include circuits/integ.sp
.include circuits/lim.sp
.include circuits/clkgate.sp
.include build/stim/eye_prbs7.sp

* The core is the only cell of this configuration, so its next stages, the bias and
* the receiver's logic come from their schematics, wired as in rx and rx_top. The
* core's own nets get no wire loads, because the extraction carries them.
.subckt rx_drawn VDDA VDDD VSS IN IREF EN BOOST_LV OUTP OUTN
XBIAS VDDA VDDD VSS IREF EN BOOST_LV VDDSW VBN BOOST BOOSTB bias
XCORE VDDSW VSS VBN IN INJ VDATA VREF CP CN E core
XINTEG VDDSW VSS VBN BOOST BOOSTB CP CN E INJ integ
XLIM VDDSW VSS VBN VREF VDATA OUTP OUTN lim
XWOUTP OUTP VSS cparasitic c=15f
XWOUTN OUTN VSS cparasitic c=15f
.ends rx_drawn

.subckt rx_top_drawn VDDA VDDD VSS IN IREF EN CLK READY OUTP OUTN
xrx VDDA VDDD VSS IN IREF en_buf BOOST_LV OUTP OUTN rx_drawn
xen_buf en_buf EN VDDD VSS sg13g2_buf_2
xclk_gate CLK en_buf ready_a gclk VDDD VSS clkgate
xgclk_load gclk VSS cparasitic c=40f
xen_load en_buf VSS cparasitic c=65f
aseq_in [gclk en_buf] [gclk_d en_d] seq_in
aseq [gclk_d en_d] [boost_d ready_d] seq_rtl
aseq_out [boost_d ready_d] [boost_a ready_a] seq_out
.model seq_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/seq.vvp"] delay=200p
.model seq_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=100p t_fall=100p
xboost_buf BOOST_LV boost_a VDDD VSS sg13g2_buf_1
xready_buf READY ready_a VDDD VSS sg13g2_buf_4
.ends rx_top_drawn

XTOP VDDAP VDDDP 0 IN IREF EN CLK READY OUTP OUTN rx_top_drawn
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
