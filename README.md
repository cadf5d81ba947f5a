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
sg13_hv and sg13_lv MOS). The logic is `rtl/seq.sv` and reaches the analog blocks through
the kit's standard cells on VDDD.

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
| `rx_top` | `circuits/rx_top.sp` | VDDA VDDD VSS IN IREF EN CLK READY OUTP OUTN |
| `seq` | `rtl/seq.sv` | clk en boost ready |

`integ_in` has a VSS port for the substrate terminals of its npn13G2 cells. The first
cut of `integ` switches its tail with BOOST alone; BOOSTB stays on its port list as in
the plan. The limiter
takes VREF on INP, so light drives OUTP above OUTN. The TIA output is its cascode
collector, one Vbe above the follower that feeds the feedback resistor.

## Results

Every figure below comes from the schematic (transistor level with estimated wire
loads); the core is not drawn yet. Unless a row says otherwise, the figures come from
`signoff run signoff/cadlightfront.toml` as `.ci/run` ran it on a clean clone on
2026-12-20, over the five corners of the specification (tt, ss_cold, ss_hot, ff_cold,
ff_hot). Rows that are not met, or not measured at every corner, are listed in
`signoff/pending` with the reason.

| row | limit | result | state |
|---|---|---|---|
| function_tt, bit errors over two PRBS-7 periods at tt | 0 | 0 | met |
| function, the same at every corner | 0 | 0 at all five corners | met |
| eye, limiter output opening | at least 300 mV | 908 to 1132 mV (1057 mV at tt) | met |
| idd, supply current at tt | at most 20 mA | 12.3 mA | met |
| ipd, power-down current at 125 C | at most 10 uA | 0.08 to 0.77 uA | met |
| wake_time, EN to READY | at most 1000 ns | 774.6 to 774.8 ns | met |
| wake_offset, offset at READY against 5 us | at most 2 mV | 0.04 to 2.11 mV, 2.11 mV at ss_hot | pending |
| offset, mean and three sigma over 20 samples, 5 and 50 uA | within 2 mV | -1.02 to 1.83 mV, 1.83 mV at ff_hot and 50 uA | met, under the 1.6 mV aim only at tt and the cold corners |
| zt, transimpedance at 100 MHz | at least 2 kOhm | 2.59 to 3.19 kOhm, 2.59 kOhm at ff_hot | met on the schematic; the specification holds it on the extracted core, not drawn yet |
| bw, TIA bandwidth | at least 0.9 GHz | 1.59 to 2.56 GHz, 1.59 GHz at ss_cold | met on the schematic, as zt |
| f_low, loop low cut-off | at most 100 kHz | 18.8 to 64.4 kHz, 64.4 kHz at ff_cold | met |
| tia_peaking, both TIAs | at most 1 dB | 0 to 0.010 dB, 0.010 dB at ff_cold | met |
| loop_pm, boost and narrow | at least 60 degrees | 66.0 to 89.0 degrees, 66.0 degrees at ff_cold | met |
| vce, highest npn Vce through the stress run | at most 1.5 V | 1.97 to 2.32 V, in the signal TIA's cascode | pending, missed |
| lv_mos, highest thin-oxide MOS voltage | at most 1.3 V | 1.35 to 1.51 V, in the clock input cells | pending, missed |
| overload (project row), npn Vce at DC up to 200 uA | at most 1.5 V | 1.02 to 1.47 V | met |
| noise (stretch), input-referred over 1 GHz | at most 200 nA | 107 nA at tt | met |

The limiter output eye at tt is plotted in `doc/plots/eye_tt.png`, drawn by
`python3 tools/eye.py --plot` from the eye bench of a clean-clone run on 2026-12-19.

The offset loop crosses over at 2.1 to 8.9 MHz in boost and 19 to 70 kHz in narrow
mode over 5, 20 and 60 uA at the five corners (4.4 to 5.6 MHz and 36 to 47 kHz at tt),
from the stab bench of that run. The offset bench reaches each
corner's operating point by sweeping the temperature up from -40 C, because single
solves fail at 125 C on part of the mismatch samples. The ac and stab benches cannot
use such a sweep, because ngspice solves the operating point of an AC analysis from
scratch; they solve every point at the five corners with solver settings found by
trial on this netlist, which a change of the circuit can undo
(`doc/design_notes.rst`, operating points at the hot corners).

The core has its own configuration, `signoff/core.toml`, with the core's locked limits.
Until the core is drawn it has no layout, and its rows are pending.

## Use

Two commands on a fresh machine of this kind:

    make typical    # whole receiver at tt on PRBS-7, 10 uA pp on 20 uA: eye plot and table
    make check      # builds from source, runs the tests and signoff run on signoff/cadlightfront.toml

`make corners` and `make mismatch` repeat the benches over the corners and over the
fixed-seed mismatch run. `make core`, `make model` and `make sweeps` are not built yet and
say so. CI runs `.ci/run`, which installs the Python packages the project imports and
calls `make check`.

The project needs these tools on the machine: ngspice 45 with its d_cosim code model
and `ivlng.so`, Icarus Verilog, Python 3 with numpy, pytest and matplotlib, the IHP
SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command. `signoff run` ends in
one verdict line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is listed in `signoff/pending`, which CI prints.

## Bench run times

Measured on this machine (8 cores) on 2026-12-19 unless a row gives another date, one ngspice thread per run, in
`signoff run` (which runs up to eight in parallel) or `signoff sim` for a single bench.

| bench | runs | time per run |
|---|---|---|
| ac | 5 | 30 s (2026-12-20) |
| stab | 5 | 2.6 to 5 min (2026-12-20) |
| offset | 200 | about 30 s (2026-12-20) |
| noise | 1 | 15 s |
| wake | 5 | 7 to 8.5 min (2026-12-20) |
| eye | 5 | 7.5 to 8.5 min (2026-12-20) |
| pd | 5 | 10 s |
| stress | 5 | 17 min (2026-12-20) |
| overload | 5 | 20 s |

`.ci/run` took 34.8 minutes and 245.9 core-minutes on a clean clone of 98ca950 on
2026-12-20, measured with `time bash .ci/run`. The stab bench's settings for its
operating points made it slower, the transient benches are over the plan's budget
because every one of the 256 integrator input devices is simulated (about half of each
device evaluation), and the stress bench sets the length of CI.

## Documents

`doc/design_review.rst` holds the review of the plan with the run that covers each case.
`doc/design_notes.rst` keeps each design failure met so far, with its cause and fix.
