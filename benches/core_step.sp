extracted core: transimpedance, bandwidth and peaking from small steps after power-up
.include benches/supply_ramp.sp
.include circuits/bias.sp
.include circuits/integ.sp
.include circuits/lim.sp

* the next stages and the bias from their schematics, wired as in rx, with INJ
* brought out for the dummy's step
XBIAS VDDAP VDDDP 0 IREF EN BOOST_LV VDDSW VBN BOOST BOOSTB bias
XCORE VDDSW 0 VBN IN INJ VDATA VREF CP CN E core
XINTEG VDDSW 0 VBN BOOST BOOSTB CP CN E INJ integ
XLIM VDDSW 0 VBN VREF VDATA OUTP OUTN lim
XWOUTP OUTP 0 cparasitic c=15f
XWOUTN OUTN 0 cparasitic c=15f
COUTP OUTP 0 0.2p
COUTN OUTN 0 0.2p

VEN ENS 0 pulse(0 {vddd} 100n 100p 100p 10u 20u)
REN ENS EN 50

* boost from EN until 900 ns, and again for 1 us before each new light level,
* which at ss_cold the loop needs to slew to 60 uA
VBST BSTS 0 pwl(0 0 100n 0 100.1n {vddd} 900n {vddd} 900.1n 0
+ 1300n 0 1300.1n {vddd} 2300n {vddd} 2300.1n 0
+ 2700n 0 2700.1n {vddd} 3700n {vddd} 3700.1n 0)
RBST BSTS BOOST_LV 50

* light levels 5, 20 and 60 uA, each with a 1 uA step 100 ns into narrow mode
IIN 0 IN pwl(0 5u 1310n 5u 1311n 20u 2710n 20u 2711n 60u)
ISTEP 0 IN pwl(0 0 1000n 0 1000.04n 1u 1310n 1u 1311n 0
+ 2400n 0 2400.04n 1u 2710n 1u 2711n 0
+ 3800n 0 3800.04n 1u)

* the dummy's own 1 uA step into INJ, 150 ns after the light step
IINJ 0 INJ pwl(0 0 1150n 0 1150.04n 1u 1310n 1u 1311n 0
+ 2550n 0 2550.04n 1u 2710n 1u 2711n 0
+ 3950n 0 3950.04n 1u)

.control
set num_threads=1
save v(vdata) v(vref) v(xcore.vdummy) v(boost_lv) @iin[current] @istep[current] @iinj[current]
tran 10p 4.1u 0 2n uic
if length(time) < 2
  echo "error: the transient did not run"
  quit 1
end
let last = time[length(time)-1]
if last < 4.099e-6
  echo "error: the transient stopped at $&last s"
  quit 1
end
let signal = v(vdata)-v(vref)
let dummy = v(xcore.vdummy)
let light = @istep[current]
let inject = @iinj[current]
let level = @iin[current]
let boost = v(boost_lv)
write step.raw signal dummy light inject level boost
.endc
.end
