Design review
=============

The plan of cadlightfront was reviewed before design work by reviewers who had no
part in it. Each finding below is a failing case that was worked out by hand, with
its fix and the run that covers it. A second review of the plan added DR14. The
last column names the run and gives the state of the first transistor cut; rows
still open are listed in ``signoff/pending``. Results are on the schematic. R1 to R10
come from a review of the first cut, and N1 to N4 from a review of the changed
integrator, which got only the specification and the changed part of the plan and
worked its cases by hand. R11 to R17 come from a review of the corners work, and
C1 to C5 from a review of the plan's change that followed it. D1 comes from a review
of the datasheet against the logic and the READY buffer, whose cases were run in
Icarus and ngspice outside CI rather than worked by hand.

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
     - pd bench: 0.08 to 0.77 uA at 125 C. Reset test in Icarus: no unknown
       output, clocked or not. Flow's power report with EN low: 0.054 uA from the
       slow library at 125 C (``signoff sim ... seq seq_flow``, 2026-12-21).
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
   * - R1
     - Every DC bench set ``optran 1 1 1 0 10u 0``, so no transient fallback ran.
       At ss_hot the ac run at 20 uA had no operating point, 21 of 40 offset runs
       at ss_hot and at ff_hot had none, and a failed point could leave the
       previous plot's vectors for the check to find.
     - rows not measured at 125 C
     - Every DC bench compares the current plot before and after its analysis and
       stops with an error when the point fails. The offset bench reaches its
       point by a temperature sweep from -40 C. The transient benches (wake, eye,
       pd and the stress parts) start from zero with the supplies ramped over
       50 ns, the circuit's own power-up. For the ac and stab decks no scheme was
       found: one gmin-stepping setting for both lost points at 125 C, a 10 GOhm
       node shunt moved the narrow-mode offset by 1 mV, and ngspice's transient
       operating point ended in nan. ``dc-convergence`` stays open.
     - offset bench: 200 of 200 runs found their point; wake, eye and pd ran from the ramp at every corner and the stress parts at four (at ss_cold the overload part stalls after its 200 uA step); the ac deck found no point at ss_hot and ff_hot and the stability deck none at ss_hot and ff_hot (``signoff run signoff/cadlightfront.toml``, 2026-12-20), open.
   * - R2
     - A failed peaking measure printed 0 dB and a monotonic response -2e-5 dB. The
       TIA's own loop was not shown.
     - false pass
     - The peaking is the peak over the band from the 100 MHz reference up, zero or
       positive by construction, and a failed analysis stops the run. The
       tia_loop bench opens the signal TIA at its feedback node with Tian's probe,
       the feedback network being a subcircuit of its own.
     - tia_loop bench, a stretch row: 25.5 dB, crossover 1.92 GHz, 87.1 degrees
       at tt and 21.7 dB, 1.30 GHz, 89.3 degrees at ss_hot (``signoff sim
       signoff/cadlightfront.toml tia_loop --corner tt``, ``--corner ss_hot``,
       2026-12-20).
   * - R3
     - After each header opening VDDSW was up while the cascode bias (50 uA into
       0.5 pF) lagged, and the signal TIA's cascode reached 2.09 to 2.32 V.
     - vce row fails
     - The header gate falls at the current of a 100 uA reference copy into 2 pF
       from the gate to VDDSW, so VDDSW rises at about 0.03 V/ns and the cascode
       bias follows. The stress run now also wakes under 60 and 200 uA.
     - stress bench: 1.35 V at tt and 1.34 V at ff_cold, the TIA cascodes at or below 1.13 V; 1.65 V at ff_hot in the limiter's first stage after a 1 ns step from darkness to 200 uA while on, a case the earlier run could not show (``signoff sim signoff/cadlightfront.toml stress --corner ff_hot``, 2026-12-20), open.
   * - R4
     - Floating middle nodes of the kit's nor2b, and2 and clock-gate cells were
       kicked past a rail by EN edges, putting 1.35 to 1.51 V across thin oxide.
     - lv_mos row fails
     - The clock gate is a block of sg13_hv devices on VDDD (``circuits/clkgate.sp``),
       its enable latched while CLK is low. Three attempts are recorded in the
       design notes. What remains is edge coupling in inverters and buffers at the
       top of the VDDD range.
     - stress bench: 1.26 V at tt, 1.32 V at ff_cold and 1.30 V at ff_hot in the bias block's BOOST_LV input inverter and the kit's buffers (``signoff sim ... stress``, 2026-12-20), open.
   * - R5
     - Under a constant 20 uA the offset rose after READY to 3.67 mV at ss_hot and
       5.12 mV at ff_hot, because the charge moved when BOOST fell reached the
       narrow integrator.
     - wake_offset fails, offset after READY unbounded
     - The integrator narrows without moving a bias point (R6). The wake bench
       prints the largest offset between READY and 5 us, held to 2 mV by a project
       row.
     - wake bench: offset_after_ready 0.40 to 0.68 mV at tt, ss_hot, ff_cold and ff_hot, 2.06 mV at ss_cold, where the slower header opening (R3) leaves less of the boost interval; wake_offset 0.04 to 1.62 mV (``signoff run signoff/cadlightfront.toml``, 2026-12-20). offset_after_ready is open at ss_cold.
   * - R6
     - The narrow tail of 0.35 uA left the pmos mirror in weak inversion, and mean
       plus three sigma reached 2.03 mV at ss_hot.
     - offset row at risk at 125 C
     - The pair runs at a constant 200 uA through npn cascodes into 2 kOhm loads.
       An always-on narrow transconductor drives the Miller node, and an
       always-biased boost transconductor joins it through a switch only in
       boost. A review of the changed plan found N1 to N4 below.
     - offset bench: every one of the 200 runs solved, -1.71 to 1.23 mV for the mean and three sigma, worst at ff_hot and 50 uA, against the 1.6 mV aim (``signoff run signoff/cadlightfront.toml``, 2026-12-20).
   * - R7
     - The eye at tt crossed at about -280 mV of 530 mV, rising crossings 52 ps
       after falling ones. The limiter's own offset is outside the loop.
     - eye margin, sensitivity
     - ``tools/eye.py`` prints the crossing level, the duty-cycle distortion and the
       peak-to-peak jitter at the zero crossing, with tests. A run that saved the
       limiter's input traced 43 of the 52 ps to VREF - VDATA, which averaged
       -1.9 mV shortly after READY, the offset that the end of boost left (R5). A
       32-unit limiter input stage would cut the limiter's offset by 1.4 but nearly
       doubled its input capacitance, so it was not taken.
     - eye bench at tt: crossing at 42 % of the swing, 14.3 ps of distortion and 34.9 ps of jitter; 8.9 to 37.7 ps of distortion over the five corners (``signoff run signoff/cadlightfront.toml``, 2026-12-20).
   * - R8
     - ``.ci/run`` took 41 minutes; the stress run alone took 22 minutes a corner.
     - CI does not land on a 2-core machine
     - The stress run is split into three parts from power-down that run side by
       side and save only the terminals that the stress tool reads.
     - The three parts take about 6 minutes a corner side by side and about 16 CPU-minutes, against 17 and 22 minutes before. The 200 offset runs now take about 170 CPU-minutes, most of it in the gmin-stepping solve that starts each temperature sweep, so ``.ci/run`` is still over both budgets (open as ``ci-time``); the README gives the last run's figures.
   * - R9
     - ``circuits/rx_top.sp`` included the kit's standard cells by an absolute path.
     - portability
     - The include is gone. Signoff supplies the kit cells to the benches.
     - every transient bench of ``.ci/run`` finds the cells.
   * - R10
     - ``make typical`` took 20.8 minutes, ran its benches one after another, glued
       seven tables and needed packages that only CI installed.
     - first use
     - ``make typical`` makes the virtual environment it uses, runs its benches in
       one ``signoff sim`` beside the offset bench, and prints one table.
     - ``time make typical`` on 2026-12-20 (README, run times).
   * - N1
     - Narrow crossover, by hand: the preamplifier gain and the narrow
       transconductance both scale as 1/T, so at -40 C and 60 uA the crossover
       comes to about 230 kHz against the 100 kHz row.
     - f_low row at the cold corners
     - None yet. The simulated low cut-off is lower than the hand figure.
     - ac bench: f_low 35.2 to 67.4 kHz at tt, ss_cold and ff_cold (``signoff run signoff/cadlightfront.toml``, 2026-12-20); not confirmed.
   * - N2
     - Boost margin, by hand: the 4 kOhm nulling resistor puts a zero at 6 to
       8 MHz, below the plain integrator's crossover at -40 C, which leaves
       parasitic poles to set the crossover (46 to 50 degrees at -40 C, 60 uA).
     - loop_pm row at the cold corners
     - None yet.
     - stab bench: boost margin 69.5 to 81.5 degrees at ss_cold and ff_cold (``signoff run signoff/cadlightfront.toml``, 2026-12-20); not confirmed.
   * - N3
     - The offset at READY is the boost path's offset (about 2.4 mV sigma at the
       preamplifier output), which the narrow loop removes only after READY. No
       bench runs the wake-up with mismatch.
     - offset_after_ready and wake_offset with mismatch
     - None needed. ``make mismatch`` runs the wake-up over five mismatch
       samples at tt and ss_cold, holding both wake offsets of every sample to
       2 mV.
     - wake over mismatch: offset_after_ready 0.39 to 1.28 mV at tt and 0.30 to
       1.03 mV at ss_cold, wake_offset at most 0.53 mV (``signoff sim
       signoff/mismatch.toml wake --corner tt,ss_cold --samples 5``, 2026-12-21,
       on the tree before the stress work's limiter and bias changes).
   * - N4
     - Offset budget, by hand: the preamplifier gain is 5.8 at 125 C, not 8, and
       the narrow mirror (2 um by 10 um) adds 0.84 mV at three sigma, for about
       1.63 mV against the 1.6 mV aim.
     - margin only
     - A larger narrow mirror (8 um by 20 um) would bring it near 1.43 mV; not
       made.
     - offset bench: -1.71 mV at ff_hot (``signoff run signoff/cadlightfront.toml``, 2026-12-20), within the row and over the aim.
   * - R11
     - ngspice 45's VBIC starts every npn at Vbe = tVcrit from the nominal IS, so
       at 125 C the start lies far above the circuit's currents. One npn13G2 with
       ideal sources failed Newton in 13 of 18 cases at 110 and 125 C and solved
       all 18 from zero junction voltages. The ac, stability and core ac decks
       found no point at ss_hot and ff_hot.
     - zt, bw, f_low, tia_peaking and loop_pm unmeasured at 125 C
     - Every small-signal and sweep deck (ac, stab, core ac, core stab, overload)
       first runs the ramped power-up as a transient, in steps of at most 1 ns,
       and solves its points from that transient's node values with every npn13G2
       off (``tools/warm_start.py``), except below 0 C in the core's decks, where
       the extraction solves only with none off.
       The one-device case is a deck under ``tests/cases`` whose test runs it both
       ways. The offset bench keeps its temperature sweep, because the same start
       solved only 199 of its 200 runs.
     - ``tests/test_npn_start.py`` (13 of 18 fail, 18 of 18 solve); every point of
       the receiver's ac, stability and overload decks and of the core's ac and
       stability decks at every corner (``.ci/run`` on a clean clone of 8a86d47, 2026-12-21); every point at six crossed
       corners (``make crossings``, 2026-12-21).
   * - R12
     - ``.ci/run`` took 192 CPU-minutes before the model and the flow, and the
       stress command at ss_cold sat on its 15-minute guard.
     - no landing on a 2-core machine
     - The stall was a 5.16 GHz oscillation of the signal TIA, its overload clamp
       on, into the limiter's input after the step from darkness to 200 uA at
       ss_cold. 200 Ohm in series with each limiter input ends it. The offset
       bench takes 200 Newton iterations a gmin step in place of 400, the wake and
       eye transients run at a reltol of 5e-4, and the core's configuration runs
       beside the receiver's.
     - no stress corner near its guard (13.6 minutes at most); 44.7 minutes and
       332 CPU-minutes for ``.ci/run`` (``.ci/run`` on a clean clone of 8a86d47, 2026-12-21), down from 66.7 and 439, over its
       budget, open as ``ci-time``.
   * - R13
     - offset_after_ready 2.06 mV at ss_cold, because the slower header opening
       leaves the loop less of the boost interval.
     - project row missed
     - The boost interval is 95 cycles instead of 85, within the margin that
       wake_time had.
     - wake bench at every corner (``.ci/run`` on a clean clone of 8a86d47, 2026-12-21): offset_after_ready 0.33 to 0.56 mV,
       wake_time 862.9 to 863.9 ns; five mismatch samples at tt and ss_cold, at
       most 0.95 mV (``signoff sim signoff/mismatch.toml wake``, 2026-12-21).
   * - R14
     - lv_mos 1.32 V at ff_cold. The third recorded attempt, sg13_hv input
       inverters in the bias block, was never put into the design.
     - lv_mos missed
     - The bias block's EN and BOOST_LV input inverters are sg13_hv devices of
       4 um by 2 um. At the clock gate's 2 um by 1 um the restart part stopped at
       ss_cold with a time step too small.
     - stress bench at every corner (``.ci/run`` on a clean clone of 8a86d47, 2026-12-21): 1.184 to 1.2964 V, the highest in
       the kit's READY buffer at ff_cold. At 5e-5 the same part read 1.2987 V, so
       the margin lies within the simulator's error (design notes).
   * - R15
     - vce 1.65 V at ff_hot in the limiter's first stage after a 1 ns step from
       darkness to 200 uA while on.
     - vce missed
     - The first stage's cascode bases are held at most two diode drops above
       its common emitter. Behind that figure the integrator pair reached 1.55 V
       at power-down, so an sg13_hv nmos now takes each pair collector down with
       the rail.
     - stress bench at every corner (``.ci/run`` on a clean clone of 8a86d47, 2026-12-21), with its events after READY: 1.242
       to 1.460 V, the highest in the signal TIA's follower under 200 uA at
       ff_hot.
   * - R16
     - zt was held on the extraction nowhere, signoff's extraction drops the
       schematic's selft=0, and the boost margin on the extraction was 59.3 degrees
       at ff_cold.
     - zt and loop_pm on the drawn core unproven
     - ``signoff/core.toml`` signs off on the project's netlist, signoff's
       extraction with selft=0 appended to every npn13G2 (``tools/selft.py``), and
       holds zt and bw (locked), tia_peaking and loop_pm at every corner and the
       eye and its bit errors at tt on it, with the next stages from their
       schematics.
     - core configuration (``.ci/run`` on a clean clone of 8a86d47, 2026-12-21): SIGNOFF PASS. zt 2.63 to 3.22 kOhm, bw
       1.39 to 2.27 GHz, tia_peaking at most 0.015 dB and loop_pm 65.1 to 88.1
       degrees at every corner, the eye at tt 1057 mV with no error.
   * - R17
     - ``make typical`` printed no offset row, and the README gave a worst zt that
       its named run did not print.
     - the first command hides the central figure
     - ``make typical`` adds the nominal offset at 5 and 50 uA to its table. Every
       worst figure of the README comes from the run it names.
     - ``make typical`` on 2026-12-21: one table with the nominal offset at 5 and
       50 uA (0.16 and -0.10 uV), 10.7 minutes and 20.5 CPU-minutes.
   * - C1
     - A stand-in in the receiver's configuration would measure the schematic, and
       the receiver's zt and bw rows said "extracted core" while running the
       schematic.
     - zt and bw on the wrong netlist
     - The core's ac bench solves every point on the project's extraction, so no
       stand-in runs. The receiver's zt and bw rows say that they run on the
       core's schematic with its extraction's wire loads, and the specification's
       zt and bw come from the core's configuration.
     - core configuration (``.ci/run`` on a clean clone of 8a86d47, 2026-12-21): ac at every corner.
   * - C2
     - The offset sweep and stand-ins that each wake the receiver would take CI
       past 240 CPU-minutes with the model and the flow.
     - no landing on a 2-core machine
     - No stand-in runs. Each warm-started deck runs one power-up for all its
       light levels and modes. A transient stand-in for the core was built and
       dropped (it read bw 18 to 28 % above the ac bench at tt), and so was a
       light-step stand-in for f_low. The offset bench's saving (R12) held on all
       200 runs.
     - README run-time table (``.ci/run`` on a clean clone of 8a86d47, 2026-12-21); ``ci-time`` open.
   * - C3
     - A settling figure cannot hold a 60-degree margin.
     - a stability row passed by a figure that is not a margin
     - loop_pm comes from Tian's probe in ``.ac`` at every corner on both netlists.
       No settling figure is held.
     - stability decks (``.ci/run`` on a clean clone of 8a86d47, 2026-12-21): the receiver's at every corner, 69.6 to 88.1
       degrees, and the core's at every corner, 65.1 to 88.1 degrees.
   * - C4
     - A light step never reaches the dummy TIA near its peak, and the dummy's
       input carries about 0.1 pF more than the signal's.
     - half a stability row unmeasured
     - Both stability decks drive the dummy at INJ with its own AC current and
       print its peaking beside the signal TIA's, and the row takes every printed
       value.
     - stability decks (``.ci/run`` on a clean clone of 8a86d47, 2026-12-21): 0.041 dB at most on the schematic, and 0.015 dB
       for the dummy at ff_cold and 60 uA on the extraction.
   * - C5
     - A generator that restores selft=0 instance by instance misses the 68 ring
       dummies, and a rewrite that lost couplings would still pass signoff's check
       of half of Magic's capacitance.
     - extraction figures moved by the rewrite
     - ``tools/selft.py`` copies signoff's netlist as it is and appends selft=0 to
       each of its 338 npn13G2 lines. Its tests show that only those tokens differ,
       that the device count is the same, that every capacitor line is identical
       with the same total, and that a missing or garbled input fails.
     - ``tests/test_selft.py``; loop_pm at ff_cold, 60 uA, boost: 65.3 degrees on
       signoff's netlist and 65.1 degrees on the project's (scratch copies of the
       stability deck, 2026-12-20).
   * - D1
     - EN high at power-up leaves the flops unknown; under 20 fF, READY's buffer
       can put over 1.3 V on thin oxide.
     - misleading pins
     - Pins: EN low until supplies are in range; READY load 20 fF or more.
     - datasheet text; no bench.
