input-referred noise in narrow mode, an estimate from .noise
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

* lone rppd for the thermal noise check, 3.1 kOhm as rf
IRT 0 RT dc 10u ac 1
XRT RT 0 0 rppd w=1u l=11.7u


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
set before = $curplot
op
strcmp same $curplot $before
set solved = 0
if $same <> 0
  if length(xrx.vdata) = 1
    set solved = 1
  end
end
if $solved = 0
  echo "error: no operating point for 20 uA"
  quit 1
end
let rvalue = v(rt)/10u
set rohm = $&rvalue

* ngspice integrates to rms values. Input-referred over the flat band up to 1 GHz; below a few hundred kHz the
* offset loop takes the gain away and the input-referred density grows without bound
noise v(xrx.vdata,xrx.vref) iin dec 20 1e6 1e9 1
let inrms = inoise_total*1e9
echo "in_rms_na = $&inrms"

* rppd thermal noise against 4kT/R at 27 C, over 2 MHz of flat spectrum
noise v(rt) irt lin 3 1e6 3e6 1
let ratio = onoise_total/sqrt(4*1.380649e-23*300.15*$rohm*2e6)
echo "rppd_noise_ratio = $&ratio"
.endc
.end
