# cadlightfront

cadlightfront is a 1.25 Gb/s optical receiver front end in IHP SG13G2 for plastic-fibre
links. A 660 nm photodiode (0.36 A/W, modelled as a current source with 0.5 pF) drives a
shunt-feedback TIA, and a three-stage limiter delivers the data differentially into
0.2 pF per side. An identical dummy TIA provides the reference VREF. A differential
integrator senses VDATA minus VREF and injects the average photocurrent into the dummy's
input, so ones and zeros limit symmetrically with no trim. This offset loop follows the
receiver in *Monolithic Optical Receiver in 0.5 um BiCMOS Technology for Wavelengths up to
850 nm* (R. Swoboda, H. Zimmermann), section III. A SystemVerilog sequencer, co-simulated
in ngspice, holds the loop wide after power-up, narrows it and raises READY.

Every analog block is hand-written SPICE on the kit's devices (npn13G2, rppd, cap_cmim,
sg13_hv and sg13_lv MOS). The logic is `rtl/seq.sv`. Its clock gate on VDDD is a block of
sg13_hv devices, and the kit's buffers drive EN, BOOST_LV and READY. The core (both TIAs,
the VREF filter and the integrator's input pair) is drawn by `layout/core.py` with the
kit's PCells and passes the kit's DRC and LVS.

![core layout](doc/plots/core.png)

`doc/plots/core.png` is drawn by `layout/plot.py` from the GDS that `make core` writes.

## Block diagram

```
                 VDDSW (switched analog rail from bias)
  IN ----+----> [ tia (signal) ] --- VDATA ---+---------------> [ lim ] ===> OUTP, OUTN
  PD     |                                    |                    ^          0.2 pF each
  0.5 pF |                                    +--> [ integ_in ]    |
         |                                    +--> [  pair    ] ---+---> [ integ ] --+
  INJ ---+----> [ tia (dummy) ] --- RC --- VREF ---------------------------+          |
   ^     0.5 pF cap_cmim twin                                                       |
   +------------------------- injection current, both ways -------------------------+

  EN ---+------------------------------> [ bias ] --- VBN, VDDSW, BOOST ---> blocks
  CLK --+--> [ clock gate ] --> [ seq (d_cosim) ] --BOOST_LV--> [ bias ]
                                                  --READY
```

## Blocks and ports

| block | file | ports |
|---|---|---|
| `tia` | `circuits/tia.sp` | IN OUT VDDSW VSS VBN |
| `integ_in` | `circuits/integ_in.sp` | INP INN CP CN E VSS |
| `core` | `circuits/core.sp` | VDDSW VSS VBN IN INJ VDATA VREF CP CN E |
| `integ` | `circuits/integ.sp` | VDDSW VSS VBN BOOST BOOSTB CP CN E INJ |
| `lim` | `circuits/lim.sp` | VDDSW VSS VBN INP INN OUTP OUTN |
| `bias` | `circuits/bias.sp` | VDDA VDDD VSS IREF EN BOOST_LV VDDSW VBN BOOST BOOSTB |
| `rx` | `circuits/rx.sp` | VDDA VDDD VSS IN IREF EN BOOST_LV OUTP OUTN |
| `clkgate` | `circuits/clkgate.sp` | CLK EN READY GCLK VDDD VSS |
| `rx_top` | `circuits/rx_top.sp` | VDDA VDDD VSS IN IREF EN CLK READY OUTP OUTN |
| `seq` | `rtl/seq.sv` | clk en boost ready |

`integ_in` has a VSS port for the substrate terminals of its npn13G2 cells. The
integrator's pair runs at a constant 200 uA through npn cascodes into 2 kOhm loads. An
always-on narrow transconductor drives the Miller node in both modes, and a boost
transconductor, biased in both modes, joins it through a pmos switch on BOOSTB only in
boost, so no bias point of the narrow path moves when BOOST falls. An sg13_hv nmos on
each pair collector, off in operation, takes it down with the rail at power-down. The
limiter takes VREF on INP, so light drives OUTP above OUTN. Each limiter input has
200 Ohm in series, which ends an oscillation of the signal TIA into the limiter under
overload at ss_cold, and the first stage's cascode bases sit two diode drops above its
common emitter. The TIA output is its cascode collector, one Vbe above the follower
that feeds the feedback resistor. The sequencer holds boost for 95 cycles and READY
follows 10 cycles later.

## Results

The figures come from `.ci/run` on a clean clone of df78096 on 2026-12-21, with an
empty HOME, over the five corners of the specification (tt, ss_cold, ss_hot, ff_cold,
ff_hot), unless a row says otherwise. The margin is taken at the worst corner against
the limit, and the project aims at 20 % where the physics allows it. Rows that are not
met, and parts not built yet, are listed in `signoff/pending` with the reason.

The two configurations simulate different netlists. `signoff/cadlightfront.toml`
simulates every block from its schematic, with the wire loads of the core's extraction
in `circuits/rx.sp`. `signoff/core.toml` simulates the drawn core from the project's
extracted netlist, which is signoff's extraction with the schematic's `selft=0` put back
on every npn13G2 by `tools/selft.py`, and takes the bias block, the integrator and the
limiter from their schematics. The specification's zt and bw are held on the extraction
in the core's configuration, and the receiver's zt and bw rows give the schematic's
figures beside them. The offset row stays on the schematic, as the specification asks.

Every small-signal and sweep deck (ac, stab, overload and the core's ac and stab)
solves its operating points from the receiver's own power-up. A transient with the
supplies ramped over 50 ns gives every node's value, and the solve starts from those
values with every npn13G2 off, because ngspice's VBIC starts each device's DC solve far
above its current at 125 C (`tests/cases/npn_start`). The power-up takes steps of at
most 1 ns, and below 0 C the core's decks start with no npn13G2 off. The transient decks
start the same way, and the offset bench reaches its point by a temperature sweep from
-40 C.

Every deck runs at a reltol of 1e-4, except the transients of the wake and eye benches
and of the core's eye, which run at 5e-4. Those gave the figures of 1e-4 within 0.2 % at
every corner, with 1.5 times fewer time points (design notes, transient tolerance).
The stress parts keep 1e-4, and their thin-oxide figure still depends on it: at ff_cold
the overload part read 1.2965 V at 1e-4 and 1.2987 V at 5e-5, so the lv_mos row's
3.5 mV of margin there lies within the simulator's error and is not shown (design
notes, stress figures against the simulator's tolerance).

### Receiver, on the schematic

| row | limit | worst corner and figure | range | margin |
|---|---|---|---|---|
| function_tt, function (bit errors) | 0 | 0 at every corner (eye bench, two PRBS-7 periods) | 0 | met |
| eye, limiter output opening | at least 300 mV | 942 mV, ff_hot | 942 to 1138 mV | 214 % |
| idd, supply current at tt | at most 20 mA | 12.6 mA, tt | 11.5 to 14.0 mA over the corners | 37 % |
| ipd, power-down current at 125 C | at most 10 uA | 0.66 uA, ff devices at 125 C | 0.074 to 0.66 uA | 93 % |
| wake_time, EN to READY | at most 1000 ns | 863.9 ns, ss_hot | 862.9 to 863.9 ns | 13.6 %, under the aim |
| wake_offset, offset at READY against 5 us | at most 2 mV | 0.19 mV, ss_cold | 0.03 to 0.19 mV | 91 % |
| offset_after_ready (project row), largest offset READY to 5 us | at most 2 mV | 0.56 mV, ff_hot | 0.33 to 0.56 mV | 72 % |
| offset, mean and three sigma over 20 samples, 5 and 50 uA | within 2 mV | -1.51 mV, ss_hot, 50 uA | -1.51 to 1.41 mV | 24 % |
| zt, transimpedance at 100 MHz | at least 2 kOhm | 2.60 kOhm, ff_hot | 2.60 to 3.22 kOhm | 30 % |
| bw, TIA bandwidth | at least 0.9 GHz | 1.58 GHz, ss_hot | 1.58 to 2.83 GHz | 76 % |
| f_low, loop low cut-off | at most 100 kHz | 67.2 kHz, ff_cold | 18.0 to 67.2 kHz | 33 % |
| tia_peaking, both TIAs | at most 1 dB | 0.041 dB, ff_cold | 0 to 0.041 dB | 96 % |
| loop_pm, boost and narrow | at least 60 degrees | 69.6 degrees, ff_cold, boost at 60 uA | 69.6 to 88.1 degrees | 16 %, under the aim |
| vce, highest npn Vce through the stress run | at most 1.5 V | 1.460 V, ff_hot, the signal TIA's follower under 200 uA | 1.242 to 1.460 V | 2.7 %, under the aim |
| lv_mos, highest thin-oxide MOS voltage | at most 1.3 V | 1.2964 V, ff_cold, the kit's READY buffer | 1.184 to 1.2964 V | 0.3 %, under the aim and within the simulator's error |
| overload (project row), npn Vce at DC up to 200 uA | at most 1.5 V | 1.44 V, ff_hot | 1.02 to 1.44 V | 4 %, under the aim |
| noise (stretch), input-referred over 1 GHz | at most 200 nA | 107 nA, tt | tt only | 46 % |
| tia_loop_pm (stretch), the signal TIA's own loop at 20 uA | none | 86.7 degrees, tt | 86.7 and 88.3 degrees (tt, ss_hot) | printed |

The eye at tt crosses at 44.1 % of its swing, with 11.3 ps of duty-cycle distortion and
32.3 ps of peak-to-peak jitter at the crossing (7.1 to 17.5 ps of distortion over the
five corners, 17.5 ps at ss_hot). The limiter's own offset, outside the loop, is
1.41 mV sigma at tt over 20 samples (`signoff sim signoff/cadlightfront.toml lim
--corner tt --samples 20`, 2026-12-20, before the limiter's input resistors and cascode
bias changed). The wake-up over five mismatch samples at tt and ss_cold (`signoff sim
signoff/mismatch.toml wake --corner tt,ss_cold --samples 5`, as `make mismatch` runs it,
2026-12-21, on the tree of this run but for the offset bench) gave at most 0.54 mV for
wake_offset and at most 0.95 mV between READY and 5 us.

The limiter output eye at tt and at ff_hot is plotted in `doc/plots/eye_tt.png` and
`doc/plots/eye_ff_hot.png`, drawn by `python3 tools/eye.py --plot` from the eye runs of
the clean-clone run of 9ed64bf. `make typical` draws its own eye into
`build/typical/eye_tt.png`. On 2026-12-21 it took 10.7 minutes and 20.5 CPU-minutes and printed the nominal
offset at 5 and 50 uA (0.16 and -0.10 uV).

### Core, on the project's extraction

The core's configuration signs off the drawn core: DRC with no violation in the kit's
deck (density and antenna rules aside), an LVS match of 297 devices and 10 ports, and
the extraction (1761 fF of wiring). The core measures 37 997 um2. The layout fault (one
pair emitter left open) is caught by LVS. The core's decks lost operating points at the
cold corners once the limiter's input resistors and cascode bias, the bias block's
sg13_hv inverters and the pair discharge came in. They solve every point at all five
corners again, because their ramped power-up now takes steps of at most 1 ns and their
solves below 0 C start with no npn13G2 off. The rows below come from the same
`.ci/run` as the receiver's, where the core's configuration ended in SIGNOFF PASS.

| row | limit | worst corner and figure | range | margin |
|---|---|---|---|---|
| zt, transimpedance at 100 MHz | at least 2 kOhm | 2.63 kOhm, ff_hot, 60 uA | 2.63 to 3.22 kOhm | 32 % |
| bw, TIA bandwidth | at least 0.9 GHz | 1.39 GHz, ss_hot, 5 uA | 1.39 to 2.27 GHz | 54 % |
| tia_peaking (project row), both TIAs | at most 1 dB | 0.015 dB, ff_cold, the dummy at 60 uA | 0 to 0.015 dB | 98.5 % |
| loop_pm (project row), boost and narrow | at least 60 degrees | 65.1 degrees, ff_cold, boost at 60 uA | 65.1 to 88.1 degrees | 8.6 %, under the aim |
| eye and function_tt (project rows), at tt | at least 300 mV, 0 errors | 1057 mV and 0 errors, tt | tt only | 252 % |

### Crossed corners

`make crossings` runs the core's ac bench, the limiter, the power-down bench, the
stability bench and the offset bench (without mismatch) at six crossings: ss at -40 C
with 2.625 V, ff at 125 C with 2.375 V, ss devices with bcs passives and ff devices with
wcs (both at their own supply and the temperature that is worse for them), and the MOS
corner against the opposite hbt corner. On the tree with the power-up's 1 ns steps
(2026-12-21, 24 minutes) it met every row at all six crossings with no failed run, and
gave the table below. The thinnest figure is loop_pm at ff devices with wcs passives,
61.65 degrees, 2.7 % above the limit. Before those steps the stability deck's power-up
stopped there at 158 ns (design notes, core decks at the cold corners).

| row | limit | ss_cold_high | ff_hot_low | ss_passives_fast | ff_passives_slow | ss_mos_fast_hbt | ff_mos_slow_hbt |
|---|---|---|---|---|---|---|---|
| zt | at least 2 kOhm | 3.197 | 2.561 | 2.456 | 3.286 | 2.983 | 2.755 |
| bw | at least 0.9 GHz | 1.96 | 2.017 | 1.945 | 1.954 | 1.968 | 1.955 |
| offset | -2 to 2 mV | 0.0008 | -0.0016 | -0.0012 | 0.0005 | 0.0008 | -0.0011 |
| f_low | at most 100 kHz | 59.96 | 30.78 | 24.95 | 68.34 | 63.79 | 27.32 |
| ipd | at most 10 uA | 0.078 | 0.631 | 0.074 | 0.664 | 0.074 | 0.664 |
| tia_peaking | at most 1 dB | 0.0095 | 0 | 0 | 0.042 | 0.0228 | 0 |
| loop_pm | at least 60 deg | 74.78 | 76.61 | 77.48 | 61.65 | 70.54 | 82.51 |

### Sequencer, in Icarus and the kit's OpenROAD flow

`rtl/seq.sv` counts rising edges of the gated 125 MHz clock. EN low clears every
flop and forces BOOST high and READY low, with or without a clock. EN must be held low
until VDDA and VDDD are within range, because EN low is the sequencer's only reset.
After EN rises, a two-flop synchroniser releases the counter, BOOST falls on the 98th
rising edge and READY rises on the 108th (N_BOOST = 95, N_HOLD = 10).

| test | source | figures |
|---|---|---|
| reset test | `tests/seq/reset_tb.sv` | unknown_outputs |
| self-checking bench | `tests/seq/seq_tb.sv` | failures |
| flow | `flow/seq/run.sh` | violations, slack_ns, ipd_seq_ua |

The reset test starts two copies of `seq` from unknown state with EN low, one clocked
and one with no clock, and samples BOOST and READY every nanosecond through
power-down, a wake-up and power-down again. The bench drives `rx_model` under 20 uA
through a normal wake-up, low glitches of 5, 20 and 100 ns on a ready receiver, high
glitches of 30 and 300 ns in power-down, EN falling in boost, in the hold and after
READY, no clock, a clock that starts with EN high, and a clock 1 % fast and 1 % slow.
BOOST and READY are compared with the edge counts above every nanosecond once the
expected level has held for 1 ns, and their edges are counted in each part, so a
glitch between samples is caught. The offset VDATA - VREF must be within 2 mV at
READY and within the wake_offset limit of its value at 5 us. The bench runs on
`model/rx_model.sv` with the committed typical parameters. Without the model it runs
on `tests/seq/rx_model_stand_in.sv`, which has the model's ports and the sequencer
alone, and counts the offset check as failed.

The flow takes `rtl/seq.sv` through the stock OpenROAD flow scripts (ORFS) for
ihp-sg13g2, with the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty in
every stage. The constraints (`flow/seq/constraint.sdc`) give an 8 ns clock with
0.1 ns of uncertainty, a 5 % derate on cells and nets both ways, and 1.6 ns of output
delay on BOOST and READY. EN is asynchronous, so its paths are bounded to 4 ns and
have no hold check. The block is 143.0 by 143.6 um with a core of 100.8 by 98.3 um,
and its cells take 1034 um2. Timing is read again on the routed layout, with the one
set of nominal parasitics that the flow extracts used at both corners. The power-down figure is the slow library's
leakage at 125 C with EN and the clock held low, divided by its 1.08 V. The kit has
no Liberty for fast devices at 125 C, where the transistor part of ipd is highest.

The figures come from `signoff sim signoff/cadlightfront.toml seq seq_flow -j 2` on
2026-12-21.

| row | limit | figure | margin |
|---|---|---|---|
| seq_reset, unknown outputs after reset | at most 0 | 0 | met |
| seq_bench, failed checks around the model | at most 0 | 0 (`sh tests/seq/run.sh` on the merged tree, 2026-12-21) | met |
| seq_route, router, DRC and antenna violations | at most 0 | 0 (0, 0 and 0) | met |
| seq_slack, worst setup and hold slack | at least 0 ns | 0.103 ns, hold at the fast corner | met |
| power-down current of the sequencer (printed) | none | 0.054 uA, slow library at 125 C | printed |

The worst setup slack is 1.39 ns at the slow corner, on the bounded path from EN to
READY, and the worst hold slack at the slow corner is 0.40 ns. The DRC figure runs the
kit's minimal deck without its density rules, because a block has no fill. With them
the deck reports 15 density and coverage violations, one for each of those rules, which
the chip's fill must meet. The logic fault (`tests/faults/seq_one_flop_sync.patch`,
the counter started by the synchroniser's first flop) raised the bench's failures
from 1 to 185 on the stand-in, and from 0 to 184 on the model (a patched copy of the
merged tree, 2026-12-21).

## Real-number model

`model/rx_model.sv` is a timed real-number model of the whole receiver in
SystemVerilog. It wires one module a block around `rtl/seq.sv` (unchanged, N_BOOST =
95, N_HOLD = 10), and every block advances on a common step of 20 ps. Currents are in
amperes and voltages in volts. The parameters come from `params.svh` on the include
path, so the same sources run at any corner, and `model/params_tt.svh` holds the
typical corner's, written by the model bench.

| port | direction | type | meaning |
|---|---|---|---|
| clk | in | logic | 125 MHz from the testbench |
| en | in | logic | high is on, low is power-down |
| iin | in | real | photocurrent into IN, A |
| boost | out | logic | the sequencer's BOOST, high in boost and power-down |
| ready | out | logic | READY |
| vdata, vref | out | real | signal TIA output and VREF, V |
| outp, outn | out | real | limiter outputs, V |

| module | file | equations | parameters |
|---|---|---|---|
| `bias_model` | `model/bias_model.sv` | VBN and VDDSW ramp after EN, VBN overshoot at the header's opening | BIAS_* |
| `tia_model` | `model/tia_model.sv` | V = VDARK - RT I with two real poles for each TIA, each output following the rail until it reaches its level, one-pole VREF filter | TIA_* |
| `integ_model` | `model/integ_model.sv` | input pole, clipped gm into the Miller capacitor in boost or narrow, nulling resistor, gate drive between its limits, injection gm (drive - zero) between the sink and the source's limit, tails by the square law from VBN | INTEG_*, INJ_* |
| `lim_model` | `model/lim_model.sv` | three stages of swing tanh(gain x / swing) with one pole each | LIM_* |

`tools/model_bench.py` is the model bench's command. At its corner it runs
`benches/model_blocks.sp` on the four cells from signoff's header and netlist, with
the operating points found from the ramped power-up as the ac deck finds them, and
fits every parameter:

| parameters | block run |
|---|---|
| VBN and VDDSW delays, ramps and the VBN overshoot | power-up with EN at 100 ns |
| TIA level and transimpedance | operating points at 5, 20 and 60 uA, narrow |
| TIA poles, VREF filter | ac at IN, and at INJ for the filter |
| Miller capacitor | the cap_cmim's capacitance at the corner |
| boost and narrow gm | the integrator's own transfer in the ac runs |
| boost current limit, nulling resistor, input pole | the boost loop's responses to 20 uA light steps up and down |
| narrow current limit | VO's slope after a 15 uA step in narrow mode |
| injection gm and range, output limits | operating points, and dc sweeps of the light to -30 and 250 uA |
| tail threshold | dc sweep of the reference current |
| limiter gain, pole, swings | ac through the limiter, stage outputs in the boost step |

It then runs the model's wake-up under a constant 20 uA in Icarus and the
transistors' wake-up (`benches/model_wake.sp`, the wake bench's deck with the bench
clock stopped at 1.2 us after READY) to 5.2 us, and measures both with
`tools/settle.py`. The settling time runs from EN until VDATA - VREF stays within 1 mV
of its value at 5 us. The bench prints `wake_err_pct`, 100 |t_model - t_transistors| /
t_transistors, both settling times and every fitted parameter, and exits non-zero when
a simulation, a fit or a measurement fails.

The model bench at the five corners (`signoff sim signoff/cadlightfront.toml model -j
2`, 2026-12-21) gave the table below. The row model_wake holds at most 20 %
at every corner, and it is missed at both cold corners, where the transistors' boost
loop winds up after the rail opens (design notes, wake-up at the cold corners). The
row stays in `signoff/pending` with these figures, which the clean-clone CI run of
df78096 repeated.

| corner | model, ns after EN | transistors, ns after EN | wake_err_pct |
|---|---|---|---|
| tt | 324.3 | 358.0 | 9.4 |
| ss_cold | 379.7 | 699.0 | 45.7, missed |
| ss_hot | 391.7 | 347.8 | 12.6 |
| ff_cold | 231.4 | 386.5 | 40.2, missed |
| ff_hot | 281.5 | 306.6 | 8.2 |

The stretch row model_prbs15 runs the fitted model from power-down on two PRBS-15
periods of 10 uA pp on 20 uA and measures the second with `tools/eye.py`'s
measurement. At tt it gave an eye of 1073 mV with no bit error, 0.1 ps of duty-cycle
distortion and 3.0 ps of peak-to-peak jitter, against 1057 mV from the transistors on
PRBS-7 (`signoff sim signoff/cadlightfront.toml model_prbs15 --corner tt`, 2026-12-21).
The model has no noise, so its jitter is intersymbol interference alone. The long
records of `make sweeps` are in `doc/sweeps.rst`. They took 26 minutes and 43
CPU-minutes, 20 of them the PRBS-31 segment, and gave no bit error in any record.

The fault `tests/faults/miller_cap_tenth.patch` draws the Miller capacitor at a tenth
of its value. It is caught by the row f_low, 134.5 to 393.7 kHz on the patched netlist
against 100 kHz, and the model bench on the patched netlist prints integ_c_pf = 0.896
against 8.906 (design notes, Miller-capacitor fault).

## Use

    make typical    # whole receiver at tt on PRBS-7, 10 uA pp on 20 uA: eye plot and one table
    make check      # builds from source, runs the tests and signoff run on both configurations
    make core       # draws the core, plots it and runs signoff/core.toml (DRC, LVS, extraction)
    make crossings  # each block's shortest bench at six crossed corners, one table
    make plots      # the datasheet's curves: ac, stab, wake and eye at tt, eye at ff_hot
    make datasheet  # the datasheet's table from the values of the last make check
    make sequencer  # the sequencer's reset test, its bench and its OpenROAD flow
    make model      # builds the model and runs the model bench at tt, renewing model/params_tt.svh
    make sweeps     # long records on the model at tt into doc/sweeps.rst, outside CI

`make typical` makes a virtual environment under `build/venv` with the packages in
`requirements.txt`, runs its benches side by side and adds the nominal offset at 5 and
50 uA to its table. `make corners` repeats the benches over the corners, and `make
mismatch` runs the offset bench and the pair deck over the fixed-seed mismatch run and
the wake-up over five samples at tt and ss_cold (`signoff/mismatch.toml`). `make build`
compiles the model's wake and pattern testbenches at tt (`build/model/tt`), and any
message from iverilog fails it. `make sweeps` runs eye opening and bit errors against
amplitude, average current and runs of identical digits, and a PRBS-31 segment of 10^6
bits, on the model with `model/params_tt.svh`. It records failures too. CI runs
`.ci/run`, which installs the Python packages the project imports and calls `make
check`.

The project needs these tools on the machine: ngspice 45 with its d_cosim code model
and `ivlng.so`, Icarus Verilog, Python 3 with numpy, pytest and matplotlib, KLayout's
Python module (`$PYTHON_EXE`) and its `klayout` command, OpenROAD, Yosys, the OpenROAD
flow scripts under `$FLOW_HOME` (`/opt/orfs/flow` by default), the IHP SG13G2 kit under
`$PDK_ROOT`, and `signoff`, the sign-off command. The sequencer's benches run alone with
`sh tests/seq/run.sh`, and its flow with `sh flow/seq/run.sh`, which writes under
`build/seq_flow`. `signoff run` ends in one verdict line, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`,
which CI prints.

## Bench run times

The table gives each bench's runs in `.ci/run` on a clean clone of df78096 on
2026-12-21, summed from each run's start and end, one ngspice thread per run (the
stress parts run three at a time, and a model run's block runs and transistor
wake-up one after the other). The receiver's configuration ran eight runs at once and
the core's two beside it, so the machine's 8 cores carried a load of 8 to 18, and
these sums are higher than the CPU time of the same runs on a quiet machine. The CPU
column shares out the run's 456 CPU-minutes among the benches by those sums, so the
few minutes of set-up, tests, layout checks and planted faults are counted in with
them.

| bench | runs | core-minutes, start to end | CPU-minutes, shared out | longest run |
|---|---|---|---|---|
| stress (three parts a run) | 5 | 283 | 174 | 20.5 min a corner |
| offset | 200 | 157 | 97 | 1.5 min |
| wake | 5 | 62 | 38 | 13.3 min |
| model (block runs, fit, Icarus, transistor wake-up) | 5 | 56 | 35 | 15.2 min (ff_cold) |
| eye | 5 | 48 | 30 | 13.7 min |
| stab | 5 | 48 | 29 | 14.8 min |
| ac, overload, pd, noise, tia_loop | 18 | 18 | 11 | 2.4 min |
| model_prbs15, seq, seq_flow | 3 | 8 | 5 | 4.3 min (model_prbs15) |
| core ac, stab and eye on the extraction | 11 | 61 | 37 | 14.4 min (eye) |
| core DRC, LVS, extraction and layout fault | 1 | | counted above | 1.0 min (DRC) |

`.ci/run` took 73.4 minutes and 456 CPU-minutes (`time bash .ci/run`) and ended with
SIGNOFF OPEN for the receiver, whose one open row is model_wake, and SIGNOFF PASS for
the core. Every figure that the earlier runs of 8a86d47 and 9ed64bf printed came out
the same to the last digit. The same tree without the model, the sequencer's benches
and the Miller-capacitor fault took 39.7 minutes and 306 CPU-minutes (9ed64bf). The
model bench started late in the run, beside the stress parts, and its cold corners
took 14 to 15 minutes each, which lengthened the run by more than its own CPU time.
The run is far over the 30 minutes and 200 CPU-minutes that CI must hold, and
`ci-time` stays open after three recorded attempts (design notes, CI time).

The sequencer's flow took 3.0 minutes in the run, almost all of it the OpenROAD stages,
and the reset test and the bench around the model take about 30 s together. `make
sweeps` took 26 minutes and 43 CPU-minutes on 2026-12-21 outside CI.

## Documents

`doc/datasheet.rst` is the datasheet. Its table, `doc/datasheet_table.rst`, is written
by `tools/datasheet_table.py` from signoff's `spec/values.csv` of both configurations,
and its curves by `tools/datasheet_plots.py` and `tools/eye.py`. Neither target runs in
CI. The ac, stab and wake benches at tt took 12.9 minutes and 12.2 CPU-minutes one
after another (`signoff sim signoff/cadlightfront.toml ac stab wake --corner tt -j 1`,
2026-12-21), and `make plots` adds the eye at tt and at ff_hot.
`doc/design_review.rst` holds the review of the plan with the run that covers each case.
`doc/design_notes.rst` keeps each design failure met so far, with its cause and fix.
`doc/sweeps.rst` holds the long records on the model that `make sweeps` writes.
