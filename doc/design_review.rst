Design review
=============

The plan of cadlightfront was reviewed before design work by reviewers who had no
part in it. Each finding below is a failing case that was worked out by hand, with
its fix and the run that covers it. A second review of the plan added DR14. The
last column names the run and gives the state of the first transistor cut; rows
still open are listed in ``signoff/pending``. Results are on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, and result so far
   * - DR1
     - The TIA gain transistor carries Vbe(gain) + Vbe(follower) - Iavg Rf, 1.86 V
       dark at ff_cold. Limiter stages coupled through followers stack two Vbe on
       the off transistor.
     - vce row fails
     - Cascoded gain stage with the cascode base at two Vbe of a diode stack. The
       limiter is directly coupled with no follower. Follower collectors drop
       through a diode and a resistor.
     - stress bench at every corner, op deck. Op deck: every npn at or below 1.27 V
       at all corners (``signoff sim ... op``, 2026-12-19). Stress bench: 1.97 to
       2.32 V in the signal TIA's cascode during the run (``.ci/run``,
       2026-12-20), open.
   * - DR2
     - The follower output sits at 0.84 V at ss_cold and 60 uA, too low for an npn
       pair over an NMOS tail.
     - eye and offset rows at risk at ss_cold
     - VDATA and VREF are the cascode collectors, one Vbe above the follower
       output, in both TIAs alike.
     - op deck. Every tail and sink mirrored from VBN keeps at least 0.6 V at
       ss_cold and 60 uA; the bias block's VBN detector sits at 0.18 V by design.
   * - DR3
     - One npn13G2 instance a side gives 14.7 mV at three sigma from the kit's
       10 % area mismatch.
     - offset row fails
     - 128 separate unit cells a side in ``integ_in`` behind 10 kOhm series
       resistors, self-heating off. The limiter's first pair uses 16 a side.
     - offset row and pair deck. Offset within -1.02 to 1.83 mV at all five
       corners, 200 of 200 runs (``.ci/run``, 2026-12-20). Pair deck: sigma of
       3.2, 0.94 and 0.34 mV for 1, 16 and 128 cells over 40 samples at tt
       (``signoff sim ... pair --samples 20`` with two seeds).
   * - DR4
     - Base currents through the VREF filter and TIA mismatch push the needed
       injection below zero at 5 uA.
     - offset row at 5 uA at risk
     - A 15 uA standing sink under a resistor-degenerated PMOS source gives a net
       injection from -15 uA upward.
     - offset bench prints the injection current: -9.5 to +6.8 uA at 5 uA light
       at ss_hot, inside the -15 uA floor.
   * - DR5
     - An injection whose gm follows its current spreads the loop gain 3.5 to 1
       over light and corners.
     - f_low row fails
     - The injection transconductance is set by a 6 kOhm rppd, and its ratio to
       the 3.1 kOhm feedback resistor cancels the resistor corner.
     - ac and stab benches at 5, 20 and 60 uA. f_low 18.8 to 64.4 kHz at the five
       corners (``.ci/run``, 2026-12-20), met.
   * - DR6
     - The limiter loses 3.2 dB a stage at ff_hot and no longer limits from
       26 mV pp.
     - eye row fails at ff_hot
     - Limiter designed for 45 dB at tt and 35 dB at ff_hot.
     - lim deck: 46 dB at tt and 37.8 dB at ff_hot. Eye 908 mV at ff_hot.
   * - DR7
     - A 1.5 MHz boost floor leaves 1.5 to 2 mV of offset when boost ends.
     - wake margin gone
     - Boost crossover at least 2 MHz everywhere.
     - wake and stab benches: boost crossover 2.1 to 8.9 MHz (``.ci/run``,
       2026-12-20), offset
       error at the end of boost 0.5 to 2.6 mV against 5 us. wake_offset is 2.11 mV at ss_hot
       (pending); the narrowing step itself is the cause, see the design notes.
   * - DR8
     - The bench table left out fault reruns and two-core machines.
     - CI at risk on two cores
     - Run times measured and recorded in the README.
     - README run-time table. The transient benches are over budget (wake and
       eye 8 minutes a corner), and the stress bench sets CI's length.
   * - DR9
     - Corner shifts leave the TIA at 0.96 to 1.02 GHz at ss_hot.
     - bw margin gone
     - TIA aims at 1.0 GHz at ss_hot on the schematic with wire loads.
     - ac bench: 1.59 GHz at ss_cold, 1.60 GHz at ss_hot, on the schematic with
       wire loads (``.ci/run``, 2026-12-20).
   * - DR10
     - VBN charges slowly while the header is already open, so pairs see Vce near
       2.4 V.
     - vce row fails
     - The bias block raises VBN before the header opens and holds it until VDDSW
       is below 1 V.
     - stress bench with EN glitches. In scratch runs of the bias block alone with
       a stand-in load, VBN was above 90 % of its value whenever the header
       conducted, at every corner and for every glitch.
   * - DR11
     - VDDD of 1.32 V at ff corners overstresses thin-oxide devices.
     - lv_mos row fails
     - VDDD is 1.2 V within 5 % in the corners.
     - stress bench at ff corners: thin-oxide devices in the clock input cells
       reach 1.51 V at ff_cold from coupled input edges, open.
   * - DR12
     - A free-running clock in power-down draws 25 uA, and d_cosim never fires a
       reset on an edge of EN.
     - ipd row fails, unknown outputs
     - CLK gated by EN in the kit's clock-gate cell, outputs forced by the level of
       EN, reset taken from a combinational copy of EN.
     - pd bench: 0.08 to 0.77 uA at 125 C. The reset test in Icarus and the flow's
       power report are not built yet (pending).
   * - DR13
     - Follower collectors referred to the rail are worst at ff_hot.
     - vce row fails at ff_hot
     - Part of DR1.
     - stress bench at ff_hot; op deck 1.27 V at ff_hot.
   * - DR14
     - At 200 uA input the follower output falls by 0.42 V and the follower loses
       140 uA, so a collector resistor sized for 60 uA lets its Vce pass 1.5 V.
     - vce row fails under overload
     - An overload clamp npn from IN to the feedback node opens near 75 uA, and
       the follower collector drops through a diode, which tracks the feedback
       node over temperature.
     - stress bench with 200 uA while on and during wake-up, and the project's
       overload row: 1.02 to 1.47 V at DC up to 200 uA (``signoff sim ...
       overload``, 2026-12-19).
