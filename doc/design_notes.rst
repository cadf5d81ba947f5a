Design notes
============

Each entry is a failure met while the first transistor cut was designed, with its
cause and its fix. Runs named ``probe`` were scratch decks simulated with
``signoff sim`` on 2026-12-19 and are not kept in the project.

TIA
---

Clamp conducting at every light level
   The first overload clamp had its base at two diode drops of the 50 uA stack,
   which is exactly Vbe(gain) + Vbe(clamp) in operation, so it stole current at
   any light level and cut the transimpedance to 1.1 kOhm at tt. The clamp base
   now sits at 0.84 of the cascode bias from an rppd divider, which tracks the two
   Vbe over corners and opens the clamp near 75 uA.

Follower Vce above 1.5 V under overload
   With 200 uA at ff_hot the follower loses 140 uA, so the 0.87 V resistor drop in
   its collector shrank and Vce reached 1.58 V. The collector now drops through a
   diode and 0.1 V of rppd. The diode tracks the feedback node over temperature and
   keeps the follower between 0.48 V (ss_cold, dark) and 1.43 V (ff_hot, 200 uA).

Integrator and loop
-------------------

Boost phase margin of 13 to 28 degrees
   The second stage ran at 10 uA, which put the Miller right-half-plane zero
   below the boost crossover. It now runs at 40 uA with a 4 kOhm nulling resistor,
   and the margin is 62 to 70 degrees over corners (probe with an ideal bias).

Boost crossover of 2.1 MHz at ss_hot
   With a 35 uA boost tail the crossover fell to 2.1 MHz at ss_hot and 5 uA. The
   boost tail is now 50 uA and the Miller capacitor 7 pF instead of 10 pF, which
   also keeps the narrow crossover near 30 to 60 kHz.

Offset step when boost ends
   When BOOST fell, the tail dropped a hundredfold and the mirror gate had to rise
   by about 0.2 V. That charge left through the mirror output into the Miller node
   and moved the offset by 15.7 mV at READY (``signoff sim ... wake --corner tt``).
   Four remedies were tried on a probe with an ideal bias: a mirror of a quarter of
   the area (peak 9.2 mV), the same mirror with 96 fF from BOOST onto the Miller
   node to return the charge (peak 3.1 to 5.2 mV over corners, 0.1 to 1.8 mV at
   READY), a replica diode driving the mirror gate through 1 to 3 pF (peak 7.8 mV),
   and the cancelling charge spread through an RC (worse at READY). The first two
   are kept. The smaller mirror raises its share of the offset, which the offset
   row still holds at ss_hot.

Integrator pair off under 200 uA
   At 200 uA the injection source could deliver only about 180 uA, so the loop
   railed, the pair's VDATA side turned off and its Vce reached 1.79 V at ff_cold
   (``signoff sim signoff/cadlightfront.toml overload``). The injection PMOS is now
   200 um wide over a 4.3 kOhm rppd, enough for the 215 uA that 200 uA of light and
   the standing sink need at ss_cold, and the Miller capacitor grew from 7 to 9 pF
   to keep the crossovers where they were.

Simulation
----------

Operating points that did not converge
   Several causes stacked up. The npn self-heating network gave NaN, so
   self-heating is off in every npn13G2 (each runs under 3 K). One header device of
   220 fingers stalled Newton, so it is drawn as twenty devices of eleven. The kit's
   PSP and r3_cmc models have internal nodes that go singular during gmin stepping,
   which ``rshunt=1e12`` cures with an error under 20 uV on the offset. The bias
   logic's high-gain chains needed starting guesses, so the benches set nodesets
   for them and for the rails. KLU helped in some cases and broke others, so the
   default solver is kept. A DC sweep that starts with the limiter overdriven did
   not converge, so the offset bench takes one operating point and sweeps the
   limiter input from zero.

Transient runs of fifteen minutes
   Every clock edge switched the kit cells, and the 256 integrator input devices
   take 55 % of each device evaluation. The clock input now stops once READY is up,
   which also saves the sequencer's power while data is received, the benches set
   ``xtrtol=7``, and the wake bench uses a 5 ns maximum step.

Peaking read below zero
   The stability bench took the reference with an interpolating ``meas find`` at
   100 MHz and the peak with ``meas max`` over the samples above it, so a response
   that only falls read -2e-5 to -9e-5 dB (``.ci/run``, 2026-12-20), which signoff
   fails against a lone maximum, and a failed measure left both
   sentinels at -1 and read 0 dB. Both now come from the same samples, the
   reference being the first at or above 99.9 MHz, so the figure is never below
   zero and a failed analysis stops the deck.

Sequencer
---------

Reset that never fired
   d_cosim sets its inputs before any Icarus process waits, and the clock is gated
   while EN is low, so flops reset on an edge of EN stayed unknown and BOOST_LV and
   READY sat at half VDDD. The reset is now a combinational copy of EN, whose run
   at time zero gives the flops their reset.

The entries below were met while taking ``rtl/seq.sv`` through the kit's OpenROAD
flow with ``sh flow/seq/run.sh`` on 2026-12-21.

Power grid with no room for its straps
   The first floorplan had a core of 46 by 42 um, and the platform's grid stopped
   the flow with PDN-0185, because its TopMetal1 straps start 13.6 um into the core
   on a pitch of 75.6 um. The core is now 100.8 by 98.3 um (26 rows). The cells
   take 1034 um2 after the clock tree and timing repair, and filler takes the rest.

Clock pin against the supply ring
   With 17.3 um between core and die the ring's via stacks reached the die edge,
   and the router could not clear one Metal3 spacing violation between the clk pin
   and VDD there. It ran past its nineteenth stubborn-tile pass before the run was
   stopped. The core now sits 21.1 um from the die edge in x and 22.7 um in y, and
   the router ends with no violation.

Output delay inside the bound on EN
   EN first had a bound of 2 ns to every endpoint. OpenSTA subtracts the 1.6 ns
   output delay of BOOST and READY from that bound, so the path from EN through
   one gate to READY had 0.4 ns and the finished layout missed it by 0.7 ps at the
   slow corner. EN reaches the outputs through one gate and a buffer and the bias
   takes about 150 ns to follow it, so the bound is now 4 ns, half a period.

Power report with the clock held
   A case analysis on the clk port while the clock was defined made
   ``report_power`` crash, and ``set_power_activity -global -density 0`` crashed
   it the same way. The power-down report now deletes the clock first, sets EN
   and clk to 0, and gives the inputs and every flop output a density of 0.

Density rules of the DRC deck
   The kit's minimal deck with its density rules flags every layer's global
   density and fill coverage on the block (15 violations), because a block has no
   fill. Those rules are met by the chip's fill, so the flow's figure counts the
   deck without them (``densityRules=false``) and prints the stock count beside
   it.

Limiter
-------

Collector window too narrow without a cascode
   A direct first stage could not cover the 1.3 to 1.9 V input range while VDDSW
   moves by 0.25 V. The first stage has an npn cascode with its base on VDDSW.

Input capacitance of 107 fF
   The 16 unit cells' base-emitter capacitance and their collector-base capacitance
   put the input pole at 0.95 GHz. 15 fF from each input to the in-phase stage-1
   output cancels most of the Miller part.

Gain of 39 dB
   Emitter resistance in small devices cost 2 to 4 dB a stage. Stages 2 and 3 use
   Nx=10 and Nx=5 devices with neutralisation capacitors.

Vce near 0.25 V at ss_hot
   Stage swings and common-mode drops added up along the chain. Swings and drops
   were rebalanced (0.28, 0.30 and 0.50 V swings, 0.10 and 0.17 V drops).

Duty cycle at the typical corner
   The eye at tt crosses at 25 % of its swing, with rising zero crossings 52 ps
   after falling ones and 73 ps of peak-to-peak jitter at the crossing
   (``signoff sim signoff/cadlightfront.toml eye --corner tt``, 2026-12-20). A
   scratch copy of that run saved the limiter's input and its stage outputs and
   put each through the same crossing measurement. The distortion is already at
   the limiter's input, VREF - VDATA: 43 ps there, then 44 ps after stage 1, 49 ps
   after stage 2 and 52 ps at the output. Over the measured window (1.3 to 1.5 us,
   0.4 to 0.6 us after READY) VREF - VDATA averages -1.9 mV against a signal of
   -19.4 to +14.9 mV, so the limiter slices about 2 mV off the signal's middle.
   The narrow-mode operating point of the same circuit gives 0.13 mV, so the
   2 mV is the offset that the end of boost leaves for the narrow loop to remove
   after READY, not a property of the limiter. VREF also carries 3.6 mV peak to
   peak of data-dependent ripple, which adds to the jitter. The limiter's own
   offset is 1.41 mV sigma at tt over 20 samples (``signoff sim
   signoff/cadlightfront.toml lim --corner tt --samples 20``). A first stage of 32
   units a side, with its neutralising capacitors doubled, was tried to bring it
   down by a factor of 1.4: the limiter's input capacitance rose from 52 to 94 fF
   and its bandwidth with the bench's 1.5 kOhm source fell from 1.90 to 1.25 GHz,
   so the 16-unit stage stays.

Bias
----

VBN overshoot
   The first detector slewed too slowly and the start-up current ran VBN past its
   final value. The detector copy was doubled and its resistor halved.

Header inrush
   A 16 um pull-down opened the header in 1 ns. It is now 2 um, so VDDSW rises over
   3.5 to 6.9 ns with a 21 to 35 mA peak.

VBN released while the header was still on
   When EN fell during opening, VBN could fall first. A third input, the header
   confirmed off, was added to the keep gate.

Open
----

Operating points at the hot corners
   A single operating-point solve (Newton, then gmin and source stepping) fails
   on a share of the runs at 125 C, and which runs fail moves with any change of
   starting guess, node shunt or gmin step factor. Scratch runs on 2026-12-20 at
   ss_hot and ff_hot narrowed the cause. With the limiter left out, or with the
   integrator's mirror held out of weak inversion in narrow mode (1 um by 10 um
   devices instead of 75 um by 1.5 um), every narrow-mode solve tried
   converged. With exact starting guesses for every node, taken from a converged
   sweep, some fresh solves still failed, so the starting point alone does not
   decide it. The failures are numerical: every failing case has a solution that
   a sweep reaches.

   A DC sweep reaches the light-level and temperature points that a fresh solve
   misses, because each point starts from the last. A fresh solve converges on
   every sample at -40 C. The offset bench therefore sweeps the temperature from
   near -40 C up to the corner's in 5 C steps, with up to 400 iterations a step.
   A ramp of VDDA from zero was tried first and failed on 13 of 40 samples at
   ss_hot; 10 C temperature steps failed on 1 of 40 at ff_hot. The limiter offset
   search needed a second fresh solve at full light and failed with it, so the
   limiter's own offset is printed by the limiter bench instead.

   An AC or noise analysis in ngspice always starts its operating point from
   scratch, so the ac and stability benches cannot use a sweep, and ngspice's
   transient fallback ends in a state that is not a DC solution in narrow mode,
   where the loop settles over tens of microseconds. Those benches keep the single
   solve, and the runs that fail at the hot corners stay pending. The stress run
   starts at 20 uA of light in power-down, because that operating point converges
   at every corner while the dark one and the one at 60 uA fail at ss_hot.

   Later scratch runs on 2026-12-20 found a cause inside the transistor
   model's solve. One npn13G2 of the kit, its base at 0.7 V or 0.5 V and its
   collector at 1 V from ideal sources, has no Newton solution with the ff_hot
   corner's models from ngspice's starting junction guess at 118 C and above,
   whatever the iteration limit (100 to 5000) or gmin (1e-12 to 1e-9): its
   terminal currents alternate between two values. It solves at 116 C and below,
   and a temperature sweep up to 125 C gives smooth currents. A scratch copy of
   the model card with any one of rci, hrcf, xis or xii set to zero solves at
   125 C; the kit's card is used as it is. In the receiver, Newton from ngspice's
   starting guess fails at every corner, tt included, and gmin stepping carries
   the solve; at 125 C its outcome moves with every setting. Three kinds of
   attempt were recorded on the ac and stability decks at ss_hot and ff_hot,
   counting the distinct operating points that failed (3 light levels in the
   ac deck, 3 light levels in each of two modes in the stability deck):

   - solver settings: 13 settings of the Newton iteration limit per gmin step (100
     to 400) and the gmin step factor (3 to 30) on both decks, and 13 more (limits
     of 70 to 350, factors up to 100) on the stability deck alone. No setting
     solved all six narrow-mode points of the stability deck at both hot corners;
     each left one to four of them unsolved. Limits of 120 to 150 per step with
     the default factor solved all six points of the ac deck at both hot corners.
     KLU, a larger gmin and no node shunt were tried only on one point with exact
     starting values (below) and did not solve it;
   - exact starting values: every node of the deck (739 in the ac deck) set from
     a converged temperature sweep at the same light level and mode. Newton alone did not converge, with every
     node voltage unchanged between the last two iterations to the six digits
     printed. With gmin stepping the six narrow-mode points at ff_hot failed and
     the other twelve solved;
   - ngspice's transient operating point, with steps of 10 to 100 ns, with and
     without supply ramps of 2 and 10 us: every run stopped with a time step too
     small.

   With the circuit as it stands, every point that failed was in narrow mode. The
   switched-mirror narrowing (fifth remedy below) was also run through both decks
   at all five corners with the default limit: it left points without an
   operating point at ss_cold, ff_cold and ss_hot, one of them in boost mode, so
   it is not the cure for this.

   The single device above solves from the same starting guess once a node
   conductance of 1e-12 S is present (gmin stepping that starts at its end
   point), so nine more settings started gmin stepping at 1e-6 to 1e-12 S a node
   (step factors 1e4 to 1e10) instead of 1e-3 S. These too left narrow-mode
   points unsolved with most limits, but one, 200 iterations a step from 1e-7 S,
   solved all thirty points of the stability deck at the five corners. The ac
   deck now sets 150 iterations a gmin step and the stability deck 200 from
   1e-7 S; with them every point solved at every corner
   (``signoff sim signoff/cadlightfront.toml ac`` and ``... stab``, 2026-12-20).
   Neither setting is a scheme that a designer can rely on: they were found by
   trial on this netlist, and the outcome of a fresh solve at 125 C moves with
   the setting and with any change of the netlist, so the next change to the
   circuit has to be checked against both decks at the hot corners again.

   Three more attempts at one scheme for every DC and small-signal bench were
   run on 2026-12-20 (``signoff sim signoff/cadlightfront.toml ac`` at the five
   corners, ``... stab --corner ss_hot``, and scratch copies of the ss_hot ac
   deck at 20 uA):

   - one gmin-stepping setting for both decks: with the stability deck's setting
     the ac deck lost its operating point at ss_hot and ff_hot, and with the ac
     deck's setting the stability deck at ss_hot failed dynamic gmin stepping and
     had not finished true gmin stepping after ten minutes;
   - a 10 GOhm shunt on every node in place of 1 TOhm: the ss_hot point solved
     in 12 s, but at tt the narrow-mode offset moved from 0.13 mV to 1.1 mV and
     bw from 1.91 to 1.72 GHz, because the shunts on the internal nodes of the
     256 pair cells draw tens of nanoamperes against 175 nA a side. It is not
     used;
   - ngspice's transient operating point with 10 ns steps over 3 us and a 1 us
     supply ramp, with and without the bias logic's starting values: every node
     was nan after 2.5 to 3 minutes.

   Starting values cannot reach the cause either. The quasi-saturation nodes of
   the VBIC model are created inside the device after ngspice has read the
   ``.nodeset`` lines, so only the subcircuit's own nodes can be given a start,
   and an AC analysis always begins at the junction guess. The two decks keep
   their own settings, every DC bench stops with an error when its point fails,
   and the item stays open.

Offset step at ss_hot
   The charge return leaves 2.11 mV between READY and 5 us at ss_hot
   (``signoff run``, 2026-12-19), against 2 mV. The rest of the step is the slow
   part of the mirror's settling, which the instant charge return cannot follow.

   A fifth remedy was drawn on a scratch copy on 2026-12-20 and not adopted yet.
   A long narrow mirror (6 um by 14 um) stays on, and the 75 um boost mirror joins
   it through drain switches on BOOSTB only in boost. At 0.18 uA the narrow mirror
   has the same Vsg as the boost mirror at 25 uA, so the shared gate does not move
   when boost ends, and the mirror leaves weak inversion. The stability bench
   gave 80 to 86 degrees in narrow mode and 65 to 78 degrees in boost at every
   corner, and the narrow-mode systematic offset fell from +0.22 to -0.05 mV. Its
   review, on a behavioural stand-in for the TIAs, found the charge return of the
   wrong polarity (about 20 fF from BOOSTB is needed, not 96 fF from BOOST), an
   offset at READY of about 2 mV per nanosecond of skew between BOOST and BOOSTB,
   and a mirror length beyond the 10 um that the model card covers. It found no
   fault in the levels (the gate moves by at most 21 mV between modes and CP not
   at all), the narrow-mode margin (72 to 78 degrees with the narrow mirror's pole
   near 150 to 190 kHz) or the leakage of the off switches (under 1 uV of offset at
   125 C), and put the integrator's own offset at about 1.6 mV (mean plus three
   sigma) at ff_hot and 50 uA, mostly from the pair. Single operating-point solves
   still failed on some hot-corner runs with it.

Device stress in the stress run
   The stress bench (``.ci/run``, 2026-12-19) found 2.09 to 2.32 V across the
   signal TIA's cascode and 1.40 to 1.51 V on thin-oxide devices in the clock input
   cells, at tt, ss_cold, ff_cold and ff_hot. Reading the tt waveform shows the
   cascode above 1.5 V only in the first tens of nanoseconds after each time the
   header opens (378, 878, 1856, 2097, 2378 and 4078 ns); at the 2.19 V peak VDDSW
   is already 2.36 V while the cascode bias is still at 0.76 V. The bias rises from
   a 50 uA source into 0.5 pF, which is slower than VDDSW. The clock cells see the
   bench's 100 ps edges coupled through their own gate capacitance, as the bias
   block's input inverters did (1.29 V at ff_cold). Neither is mended yet.

Narrowing without a moving bias point
-------------------------------------

The integrator was redrawn on 2026-12-20 so that no bias point of the narrow-mode
path moves when BOOST falls. The pair runs at a constant 200 uA through npn
cascodes into 2 kOhm rppd loads, a preamplifier with a gain near 8. Two
transconductors sense the load outputs. The narrow one (about 40 nA a side,
long devices) drives the Miller node in both modes. The boost one (40 uA a side,
4 kOhm degeneration, its own mirror) stays biased in both modes and reaches the
Miller node through a pmos link that is closed only in boost. In narrow mode its
output is parked on its own mirror diode. The second stage and the injection
source are unchanged. Each entry below is a failure met on the way, with the run
that showed it.

Telescopic current split after the pair
   A split of each collector current through nmos cascodes of unequal size was
   the first candidate. With the pair's collector at 1.40 V at ss_cold, body
   effect puts the cascode gate near 2.45 V, above the 2.36 V of VDDSW (scratch
   device deck, ss_cold), so the split was not drawn.

Boost phase lag from the resistor loads
   Without cascodes the load gain multiplied the pair's collector-base
   capacitance behind the 10 kOhm inputs. At tt and 60 uA the loop phase at
   3.2 MHz was 114 degrees against 102 degrees for the previous integrator, and
   the boost margin fell to 64 degrees (``signoff sim ... stab --corner tt`` and
   a scratch copy of the stability deck). Npn cascodes on the pair's collectors
   removed the lag: 84 degrees at 5.2 MHz on the same scratch deck.

Cascodes forward biased at the collector
   With the cascode bases on VDDSW and a 0.3 V load drop, the ac deck found no
   operating point at ss_cold (5 uA) and ff_cold (60 uA), and a scratch copy
   without the cascodes solved both in about 10 s. The bases now sit 0.1 V
   below VDDSW (10 uA into 10 kOhm) and the loads drop 0.2 V, after which both
   points solved (``signoff sim ... ac``, ss_cold and ff_cold, 2026-12-20). The
   pair keeps 0.38 V at ss_cold in darkness (``signoff sim ... op --corner
   ss_cold``).

Narrow tail as a stack
   A tail of two 0.3 um by 10 um devices in series (40 nA) left the stability
   deck without an operating point at ff_cold in boost at 5 uA. A single device
   solved it. The narrow gain is set by that tail.

Narrow mirror that starts off
   The first wake run of the new integrator read 2.76 mV for wake_offset and
   2.97 mV for offset_after_ready at ss_hot, with the offset still growing 4 us
   after READY (``signoff sim ... wake --corner ss_hot``). The narrow mirror's
   gate (two 10 um by 10 um devices) followed VDDSW up as the header opened, so
   the mirror stayed off and the 30 nA branch current pulled the gate down at
   about 0.14 V/us. The mirror is now 2 um by 10 um, and 0.1 pF from its gate to
   VSS holds the gate low while VDDSW rises, so the mirror turns on at once and
   settles within the boost interval.

Operating points at 125 C with the new integrator
   The ac and stability decks, with their solver settings unchanged, still lose
   operating points at the hot corners. On 2026-12-20 the ac deck failed at
   ss_hot (60 uA) and ff_hot (5 uA, after which the deck stops), and the
   stability deck failed at ff_hot in narrow mode at 5 uA and at ss_hot in boost
   mode at 60 uA (``signoff sim ... ac`` and ``... stab`` with ``--corner``).
   tt, ss_cold and ff_cold solved every ac point. Scratch copies of the
   stability deck's operating point showed the same pattern: five of thirty
   points failed, all in narrow mode at ss_hot and ff_hot, and which points
   failed moved with any change of device size, with starting guesses for the
   new nodes and with starting guesses for BOOST and BOOSTB. Earlier versions of
   the new integrator solved all thirty stability points at the five corners
   and failed the ac deck only at the cold corners, so the outcome is as fragile
   as before the change. The rows that these decks measure stay open at the hot
   corners until a solve that holds under change is found.

Results of the new integrator
   The runs below were made on 2026-12-20 with ``signoff sim
   signoff/cadlightfront.toml BENCH --corner CORNER`` on the integrator of
   commit 5d73246. The offset row was run with 10 samples at ff_hot only.

   .. list-table::
      :header-rows: 1

      * - Figure
        - Result
      * - t_ready_ns
        - 774.6 to 774.8 ns at the five corners
      * - offset_step_mv (wake_offset)
        - 0.02 mV (ff_hot) to 0.38 mV (ss_cold)
      * - offset_after_ready_mv
        - 0.31 mV (ff_cold) to 0.57 mV (ff_hot)
      * - f_low_khz
        - 35 to 45 kHz at tt, 49 to 59 kHz at ss_cold, 55 to 67 kHz at ff_cold,
          18 to 23 kHz at ss_hot (5 and 20 uA), no operating point at ff_hot
      * - boost crossover and margin
        - 1.95 to 2.46 MHz and 86 to 87 degrees at ss_hot (5 and 20 uA), 3.3 to
          4.5 MHz and 77 to 80 degrees at ff_hot
      * - offset_mv at ff_hot, 10 samples
        - sigma 0.66 mV, 2.06 mV for the mean and three sigma at 50 uA (missed)
      * - ipd_ua at 125 C
        - 0.08 uA (ss_hot), 0.77 uA (ff_hot)
      * - overload vce_max_v
        - 1.47 V at ff_hot and 1.19 V at ff_cold, both in the limiter

   The same ten seeds gave offsets within 0.13 mV of those of the integrator
   with a 10 um by 10 um narrow mirror, whose 17 samples at 5 uA read a sigma of
   0.50 mV (mean and three sigma 1.61 mV). Most of the spread is the pair's own.

Offset after READY at ss_cold
   With the new integrator and the slower header opening together, the largest
   offset between READY and 5 us is 0.40 to 0.68 mV at four corners but 2.06 mV
   at ss_cold, and wake_offset reads 1.62 mV there (``signoff run
   signoff/cadlightfront.toml``, 2026-12-20). VDDSW now comes up later in the
   boost interval, and at -40 C the loop has not settled when BOOST falls, so the
   narrow loop removes the rest after READY. Each of the two changes alone gave
   0.91 mV (header, old integrator) and 0.38 mV (integrator, old header) for
   wake_offset at ss_cold. A longer boost count in the sequencer would give the
   loop the time back at the cost of wake_time, which has 216 ns in hand. It was
   not tried.

Device stress
-------------

The entries below follow the open entry on device stress in the stress run, and
were met on 2026-12-20 while mending the vce and lv_mos rows. Runs named
``probe`` were scratch decks simulated with ``signoff sim`` and are not kept in
the project.

Cascode bias behind VDDSW
   Each TIA charges its cascode bias (0.5 pF) from 50 uA, about 0.1 V/ns, while
   VDDSW rose in 3.5 to 6.9 ns. For tens of nanoseconds after every header opening
   the cascode had VDDSW on its collector and a low VCAS on its base, and reached
   2.09 to 2.32 V. The header gate now falls at the current of a 100 uA copy of the
   reference, through the old switch, into a 2 pF capacitor from the gate to
   VDDSW, so VDDSW rises at about 0.03 V/ns and VCAS follows it. A probe of the
   receiver without its logic (EN rising at 100 ns under 60 and 200 uA) gave the
   highest npn Vce as 1.30 and 1.31 V at tt, against 2.19 V before. A 200 uA copy
   gave 1.38 V at tt, but 1.52 V at ss_cold and 1.56 V at ff_cold, where the
   limiter's last stage could not follow the faster end of the ramp, so the
   100 uA copy was kept. In the stress run the cascodes stay at or below 1.13 V
   at tt and ff_cold.

   The fast opening also took the limiter's last stage to 1.48 V at tt and 1.54 V
   at ss_cold and ff_cold in the same probe, which the cascodes had hidden. A
   change inside the TIA was also tried, in which the cascode bias capacitor
   returns to VDDSW instead of VSS so that VCAS rises with the rail. With the fast
   header it brought the signal TIA's cascode down, but put 3.69 V on the dummy
   TIA's gain transistor at ff_cold and left the limiter at 1.55 V, so it was
   dropped.

   The opening now takes longer. At ss_hot VDDSW starts to rise about 100 ns after
   EN and is up about 230 ns after EN, against about 85 ns before, which leaves
   the loop about 450 ns of the boost interval. The gate's fall also drives VDDSW
   to about -0.2 V through the capacitor for about 20 ns before the header
   conducts, because the rail pull-down is released first. The wake deck gave
   EN to READY in 783.2 ns at tt and 783.7 ns at ss_cold, about one clock period
   more than before because of the clock gate, and an offset step of 0.52 mV at
   tt (0.04 mV before) and 0.91 mV at ss_cold, because the loop has less of the
   boost interval to settle (``signoff sim signoff/cadlightfront.toml wake``).

Thin-oxide peaks in the clock input cells
   The kit's nor2b, and2 and clock-gate cells have series stacks whose middle
   node floats when both devices are off. EN edges kicked those nodes to -0.23 V
   and 1.44 V, which put 1.35 to 1.51 V across thin oxide. The three cells were
   replaced by one block of sg13_hv devices on VDDD (``circuits/clkgate.sp``).
   Its enable is EN and not READY, latched while CLK is low, and the gated clock
   is CLK and the latched enable, so the clock stops after the edge that raises
   READY and runs again once EN has fallen and risen. A probe of the block alone
   with 40 fF of load gave full gated pulses (4.1 to 4.45 ns wide), no pulse
   while READY was high and the first pulse after EN rose again, at tt, ss_cold
   (VDDD 1.14 V, -40 C) and ff_hot. An EN pulse low for 5 ns that began 2 ns
   before a rising CLK edge was caught by the latch at tt and ff_hot. At ss_cold
   it was not, and the gated pulse at that edge came 0.12 ns late and 0.12 ns
   short. The stress run then showed at most 1.26 V on thin oxide at tt.

Thin-oxide peaks at the fast corners
   At ff_cold, with VDDD at 1.26 V, the stress run still reaches 1.32 V. The
   devices are inverters and buffers, which have no floating node. The bias
   block's BOOST_LV input inverter (xbon, xbop) reaches 1.32 V on the edges of
   BOOST_LV, and the kit's buffers on EN, BOOST_LV and READY reach 1.28 to
   1.30 V. An input edge couples into the output through the gate-drain
   capacitance before the device turns, and at 1.26 V a kick of 40 mV is enough.
   Three attempts are recorded:

   1. The clock gate of sg13_hv devices above. It removed every stack node and
      brought ff_cold from 1.51 to 1.32 V.
   2. Buffers of two sg13_hv inverters in place of the kit's buf_2 and buf_1, to
      slow the edges into the bias block's inverters (probe of the bias block
      with its level shifters at ff_cold). The level shifters' NMOS gates see
      2.6 V swings on their drains and kicked the weaker nets, so the peak rose
      to 1.41 V.
   3. The bias block's two input inverters as sg13_hv devices (probe on a copy of
      the bias block at ff_cold, ff_hot and ss_cold). The kit's buffers were then
      the highest, buf_1 at 1.299 V and buf_2 at 1.287 V at ff_cold, within the
      row by 1 mV.

   With the third change the remaining cause is the kit's own buffers at the
   top of the VDDD range.

   The third change is not made in the bias block yet, and the lv_mos row stays
   missed at the fast corners (1.32 V at ff_cold, 1.30 V at ff_hot).

Integrator pair while the loop slews
   With the header mended, the highest npn Vce in the stress run is in the
   integrator's input pair (``integ_in``) on the VDATA side. After a wake-up under
   light, VREF starts above VDATA because the power-down preset injects about
   20 uA, and until the loop has slewed the injection up, the VDATA side of the
   pair is off. Its collector (CP) is then pulled up to VDDSW by the pair load,
   while its emitter follows VREF down by one Vbe. The peak comes just before the
   pair leaves the rail, at about VDDSW - VDATA + Vbe: 1.63 V at tt, 1.78 V at
   ff_cold and 1.72 V at ff_hot under 200 uA, and 1.51 to 1.59 V at the fast
   corners under 60 uA. The header's speed does not change this, because the
   peak is set by the levels at the end of the slewing. It needs a limit on CP
   in the integrator, with no current at the balanced loop, since CP is the
   integrating node.

Limiter input step under overload
   At ff_hot, a step of the light from darkness to 200 uA within 1 ns while the
   receiver is on takes the limiter's first-stage units to 1.65 V for under 1 ns.
   VDATA falls by several hundred millivolts and couples into the common emitter
   node through the units on that side. The earlier run stepped from 60 to 200 uA,
   and its figure, set by the cascodes at 2.09 V and above, could not show whether
   that step did the same.

Operating points of the stress run
   The stress run used to start from a power-down operating point at 20 uA of
   light, because the dark one failed at ss_hot. After the header and clock-gate
   changes, that operating point failed at ss_hot with the old header as well as
   the new one, and at ff_hot with the new one, which is the behaviour at 125 C
   described under operating points at the hot corners. The stress parts now start
   from zero with ``uic``, with VDDA, VDDD and the reference current ramped over
   50 ns (``benches/supply_ramp.sp``), and reach the power-down state within
   60 ns at every corner.

   The other decks that solve an operating point at 125 C show the same
   fragility, and the header change moved it. With the new header the power-down
   deck's operating point at 125 C fails at tt and ff_hot, and sizes that differ
   by a few percent change which corners fail. A copy of that deck on the ramped
   supplies, measuring from 200 to 300 ns, gave 0.075 to 0.68 uA at the five
   corners, the same as the operating-point runs that converged. The wake deck's
   operating point fails at ss_hot, and the ac deck's at ss_hot and ff_hot, where
   the old header solves (``signoff sim signoff/cadlightfront.toml ac --corner
   ss_hot``). The ac and stability decks cannot start from a ramp, so their
   settings have to be found again for this netlist.

   The pd, wake and eye decks now start the same way, from zero with the
   supplies ramped over 50 ns and ``uic``, and EN still rises at 100 ns. The pd
   deck takes its current from 400 to 500 ns. With the ramp the wake deck ran at
   ss_hot (783.7 ns to READY), the eye deck at ff_hot (908 mV, no bit errors) and
   the pd deck at tt and 125 C (0.21 uA), all on 2026-12-20 with ``signoff sim
   signoff/cadlightfront.toml BENCH --corner CORNER``. Both transient decks first
   took their READY threshold from VDDD at time zero, which the ramp makes 0 V;
   it is now half the highest VDDD of the run.

Stress run length
   The single stress run took 17 minutes a corner. It now runs as three parts
   from power-down, side by side:

   .. list-table::
      :header-rows: 1

      * - Part
        - Events
        - Length
      * - ``wake``
        - wake-up at 60 uA to READY, EN low for 5 ns, the restarted wake-up
        - 1.4 us
      * - ``restart``
        - EN high for 30 ns and for 300 ns at 60 uA, low for 100 ns, then low for
          20 ns 200 ns into the next boost interval
        - 1.32 us
      * - ``overload``
        - wake-up under 200 uA, darkness once READY is up, 200 uA from darkness
          while on, power-down in darkness
        - 1.55 us

   Each part saves only the terminals of every npn13G2 and thin-oxide MOS (48
   nets) and runs until the loop has caught up after its last restart. At ss_hot
   and ff_hot every part took 5.5 to 6 minutes with two parts at a time on a shared
   machine, and a corner took 16.4 CPU minutes in all (``signoff sim
   signoff/cadlightfront.toml stress --corner ss_hot``, ``STRESS_JOBS=2``).

Kit cells by path
   ``circuits/rx_top.sp`` included the kit's standard cells from an absolute
   path. The include is gone. Signoff supplies the cells to every deck (the pd
   deck lists sg13g2_buf_2, buf_1 and buf_4 among its schematics,
   ``signoff sim signoff/cadlightfront.toml pd --corner tt``), and the stress
   parts, which signoff runs as a command, take them from ``$PDK_ROOT``.

Stress results
   ``signoff sim signoff/cadlightfront.toml stress --corner CORNER`` with
   ``STRESS_JOBS`` at 1 or 2, on 2026-12-20, gave:

   .. list-table::
      :header-rows: 1

      * - Corner
        - vce_max_v
        - Highest npn
        - lvmos_max_v
      * - tt
        - 1.631
        - integrator pair, wake-up under 200 uA
        - 1.261
      * - ss_cold
        - not measured
        - see below
        - not measured
      * - ss_hot
        - 1.472
        - integrator pair, wake-up under 200 uA
        - 1.199
      * - ff_cold
        - 1.782
        - integrator pair, wake-up under 200 uA
        - 1.319
      * - ff_hot
        - 1.725
        - integrator pair, wake-up under 200 uA (limiter 1.653)
        - 1.304

   At ss_cold the overload part did not finish within the bench's 30 minutes.
   In a probe its first 1.1 us took 3 minutes and reached 1.525 V in the
   integrator pair, and a run to 1.2 us had not finished after 5.5 minutes, so
   the simulation stalls after the step from darkness to 200 uA at 1.125 us.
   Whether the receiver oscillates there or the time step collapses is not
   known yet. The restart part gave 1.416 V (the limiter's last stage) and
   1.198 V on thin oxide, and the wake part 1.415 V and 1.225 V.

Core layout
-----------

``layout/core.py`` draws the core with the kit's PCells, every device in its
PCell's own orientation. The two TIAs are mirror images about the core's vertical
axis, with the signal TIA on the left and the dummy on the right. Each TIA has
three rows of devices (transistors and small passives, the MOS current sources,
then the cascode bypass and the clamp divider) with horizontal Metal4 tracks
between them, and vertical Metal3 stubs that join each terminal to its net's
track. The input twin, the VREF filter and its resistor sit in the dummy's third
row. The integ_in pair lies below, as an array of 18 by 18 npn13G2 cells at the
PCell's own pitch (6.7 um by 7.11 um). The 256 inner cells form a checkerboard of
the two sides, so each side's centroid is the array's centre, and the outer ring of
68 cells are dummies with collector, base and emitter on E. The runs below are
``signoff run signoff/core.toml --only drc,lvs`` and ``signoff extract
signoff/core.toml core`` unless an entry says otherwise, all on 2026-12-20.

Bent rppd PCell
   The rppd PCell with b = 3 drew each of its four stripes at the full l of
   163 um. RK1 and RK2 are therefore drawn as straight segments in series (two of
   15.5 um and eight of 20.375 um) joined head to head on Metal1. LVS merges the
   segments, and the extraction simulates each segment with its own two contact
   heads.

Off-grid shapes
   The npn13G2 emitter lies 7.5 nm off the centre of the PCell's bounding box, so
   vias placed at the emitter were off the 5 nm grid (1024 Metal1 and 2048 Via1
   items in the first DRC run). Every drawn coordinate and placement is now
   snapped to 5 nm.

Port label off its metal
   The CN label sat 0.5 um below the end of the CN spine, on no metal, and LVS
   reported port CN without its 128 collectors. The labels of CP and CN are now
   placed at their own spines' first track.

Base resistor on the wrong side
   RP's position was mirrored twice, so RP was drawn on the right beside RN and
   its link crossed the array to the BP spine on Metal2 (LVS: xpair/bp and xpair/bn
   unmatched). Both resistors are now placed outside their own base spine.

DRC on the MOS strips and caps
   The gate contact pad above each multi-finger MOS was 0.17 um from the source and
   drain strips (M1.b), and the two stacked halves of MF left 0.85 um of
   ThickGateOx spacing against 0.86 um (TGO.e). The gate contacts moved 0.1 um up
   and the halves are 8 um apart. The top-plate strap of the 3.5 um CF overhung its
   plate and left a TopMetal1 notch (TM1.a), so the strap now stays within the
   plate. Source and drain straps and the base resistors' links were extended for
   the via endcaps (M2.c1, V2.c1).

Substrate ties of the follower sinks
   Each TIA's follower sink MF is two nmosHV parts 34 um wide, stacked in one
   lane of row B. A ptap1 column runs up each side of the stack and a ptap1 strip
   across its top, joined on Metal1 and tied to VSS. The kit's rule LU.b asks that
   every part of N+ active outside NWell lie within 20 um of a substrate tie; the
   kit's deck checks it shape by shape, which a wide device passes while its middle
   lies farther out. Every part of the core's N+ active lies within 14.8 um of a
   tie, the largest distance being at the middle of the lower MF part's bottom
   edge. That figure was taken on 2026-12-24 from the GDS of ``make gds`` by
   growing every tie by a round disc in KLayout's Python until no N+ active was left
   outside; the script was run outside the project and is not committed. On the
   same GDS ``signoff run signoff/core.toml --only drc,lvs`` passed, and so did the
   kit's ``run_drc.py --table=latchup``.

Coupling in the pair's wiring
   In the first array each row's collector tracks ran 1.1 um from the next row's
   base tracks. The extraction gave 76 fF from CN to BN but 28 fF from CP to BP,
   which is Miller feedback on one side only, and 189 fF between the two base nets.
   An emitter line on Metal2 now runs between the rows, the order of the two sides'
   tracks alternates from row to row, and the tracks of a row are 0.9 um apart.
   That left 19.7 fF from each collector to its base, 85 fF between the base nets
   and 160 to 174 fF from each base net to E, about 0.34 pF of wiring on each base
   behind its 10 kOhm. With it the stability bench gave 62.1 to 65.5 degrees in
   boost mode at tt against the 60 degree row (``signoff sim
   signoff/cadlightfront.toml stab --corner tt``), where the schematic gave at
   least 66.0 degrees at every corner. The base wiring lowers the pair's input pole
   from the 35 MHz of the schematic, which is the likely cause.

   The base tracks then moved to Metal4, with 235 fF a base net (93 fF to the other
   base net). The bench gave 63.6 to 67.0 degrees in boost mode at tt, but 58.3 to
   61.1 degrees at ff_cold, below the row at 20 and 60 uA. The inner side's base
   track of each row now runs over the row's emitter line, 2.95 um from the other
   side's track. Each base net carries 206 fF (35 fF to the other base net, 80 fF
   to VSS, 70 fF to E and 14 fF to its own collector), and the bench gives 59.3 to
   62.0 degrees in boost mode and 86.8 to 87.4 degrees in narrow mode at ff_cold.
   The row is still missed at ff_cold and 60 uA, by 0.7 degrees. Moving 0.13 pF off
   each base gained only one degree, so most of the 6.7 degrees lost against the
   schematic comes from elsewhere. It has not been found. Candidates are the
   collector nets (0.36 pF each, 85 fF of it between CP and CN) and the self-
   heating that the extraction switches on (below). The other corners have not been
   run on the extraction.

   The TIA nets carry 18 fF (IN), 25 fF (VDATA), 32 fF (INJ), 20 fF (VREF) and 42
   fF (each feedback node), against the estimates of 30, 25, 20 and 25 fF that
   circuits/rx.sp held before, which are removed.

Operating points on the extraction at 125 C
   The receiver's ac deck found no operating point at ss_hot on the extracted core
   (``signoff sim signoff/cadlightfront.toml ac --corner ss_hot``), and at ff_cold
   it solved one light level in 6 minutes. Each solve takes longer on the
   extraction, which simulates MF finger by finger (48 devices a TIA) and the 68
   dummies. Scratch copies of the deck at ss_hot, with the loop closed, were tried
   with itl2 of 100, 150 and 300, with 200 and a gmin factor of 1e5 (the stability
   deck's setting), and with the dummies taken out. None solved all three light
   levels, and the best solved 5 uA alone.

   With the loop opened at INJ (the integrator's injection output held at 0.9 V
   and a DC source into INJ trimmed until VDATA equals VREF) every light level
   solved at tt, ss_cold, ss_hot and ff_cold (at ff_hot the run was stopped after
   two). The figures moved with the details of the opening, though. At tt and 20 uA the closed loop gives 2.91 kOhm and 1.62 GHz. The open
   loop with 0.7 mV left between VDATA and VREF gave 3.03 kOhm and 1.57 GHz, and
   with the loop closed for AC alone (1 uF and 1 H at the opening) and 0.4 uV left
   it gave 2.94 kOhm and 1.76 GHz. Most of the difference is in the reference at
   20 MHz, which was 0.37 dB lower in the last run than in the closed loop. The
   likely path is the integrator's output stage, which carries part of VDATA into
   INJ and so into VREF with a gain that depends on the integrator's bias. It was
   not isolated. Neither opening is the receiver, so the core's bench keeps the
   closed loop, wired as in rx with the bias, the integrator and the limiter from
   their schematics.

Self-heating on the extraction
   The extracted netlist gives each npn13G2 its nx alone, so the selft=0 of the
   schematic is lost and every transistor of the extracted core simulates with the
   kit's default self-heating. A scratch copy of the receiver's ac deck at ss_hot
   with selft=0 put back on every extracted npn13G2 still found no operating point
   at 5 uA, so self-heating is not the cause of the failures above.

Transimpedance and bandwidth on the extraction
   The table gives the receiver's ac deck on the extracted core
   (``signoff sim signoff/cadlightfront.toml ac --corner CORNER``, 2026-12-20)
   over 5, 20 and 60 uA. ``signoff run signoff/core.toml`` gave the same figures
   from the core's bench at every corner where both ran. The schematic with the
   estimated wire loads gave 2.59 to 3.19 kOhm and 1.59 to 2.56 GHz.

   ======== ============== =============== ==================
   corner   zt (kOhm)      bw (GHz)        f_low (kHz)
   ======== ============== =============== ==================
   tt       2.88 to 2.91   1.54 to 1.68    34.9 to 45.0
   ss_cold  3.18 to 3.19   1.30 to 1.42    42.0 to 52.1
   ss_hot   none           none            none
   ff_cold  2.67 to 2.68   1.89 to 1.97    51.9 to 65.1
   ff_hot   2.68           1.78            28.1
   ======== ============== =============== ==================

   At ss_hot the deck found no operating point at 5 uA and stopped there, and at
   ff_hot it solved 5 uA alone.
   Both rows hold with margin where the deck solves. The lowest bandwidth, 1.30 GHz
   at ss_cold and 5 uA, is 0.29 GHz below the schematic's 1.59 GHz at the same
   corner. At tt and 20 uA the schematic with the estimated loads gives 1.96 GHz
   (the same deck on a copy of the project before the layout) and the extraction
   1.57 GHz (1.62 GHz with the first base tracks on Metal2). Scratch copies of the
   tt deck on that earlier layout place the loss in the wiring of the feedback
   nodes and of the TIA's own inputs and outputs. Without the 42 fF on each
   feedback node the bandwidth is 1.78 GHz, and without the capacitors of IN, INJ,
   VDATA, VREF and VDUMMY it is 1.90 GHz. Part of the latter is coupling rather
   than load: IN has 3.7 fF to its feedback node beside the 20 fF of CF, and 1.5 fF
   to VDATA. With selft=0 put back on the extracted transistors the bandwidth is
   1.61 GHz, so self-heating moves it by under 1 %.

Wire loads counted twice in the core bench
   After the receiver went back to the schematic with the extraction's wire
   loads in rx, the core bench still took rx and so loaded the extracted core's
   nets a second time. It now wires the four blocks itself without those loads.
   With the new integrator it gives 1.72 to 1.91 GHz at tt, 2.15 to 2.27 GHz at
   ff_cold and 1.44 GHz at ss_cold and 5 uA, and finds no operating point at
   ss_hot, ff_hot and ss_cold at 20 uA (``signoff run signoff/core.toml``,
   2026-12-20).

Operating points from the ramped power-up
-----------------------------------------

The ac, stability and core ac decks take the starting point of every operating
point from the receiver's own power-up. Each deck first runs a transient with
``uic`` in which the supplies and the reference current ramp over 50 ns, EN rises
at 100 ns and BOOST_LV is high from 100 ns to 1.5 us, and writes the value of every
node at 2 us with ``wrnodev``. The stability deck also writes them at 1.4 us, still
in boost, for its boost-mode points. ``tools/warm_start.py`` then copies the deck's
netlist with those values as ``.nodeset`` lines and with every npn13G2 set ``off``,
and ``source`` loads it. The ac analyses that follow start from there. Every bench
source carries a dc value for the ac analyses and a pwl for the transient. Each
deck keeps its gmin-stepping setting behind the warm start, because the cold
corners still step gmin from it.

The start from zero junction voltages rests on a one-device case, kept as
``tests/cases/npn_start/npn_start.sp`` with its test. One npn13G2 with its base at
0.5, 0.7 or 0.8 V and its collector at 1 V, solved by Newton alone at 110 and
125 C with hbt_typ, hbt_bcs and hbt_wcs, fails in 13 of the 18 cases from
ngspice's junction guess and solves all 18 with the device ``off``.

The runs below are ``signoff sim signoff/cadlightfront.toml ac``, ``... stab`` and
``signoff sim signoff/core.toml ac`` with ``--corner CORNER -j 1``, all on
2026-12-20. The times are wall-clock on one thread, transient included.

.. list-table::
   :header-rows: 1

   * - Deck
     - Corner
     - Points solved
     - Minutes
   * - ac (receiver)
     - tt, ss_cold, ss_hot, ff_cold, ff_hot
     - 3 of 3 at each
     - 0.5, 1.6, 0.5, 0.9, 0.5
   * - stab (receiver)
     - tt, ss_cold, ss_hot, ff_cold, ff_hot
     - 12 of 12 at each (6 loop gain, 6 peaking)
     - 1.4, 5.2, 1.4, 4.7, 1.6
   * - ac (extracted core)
     - tt, ss_hot, ff_cold, ff_hot
     - 3 of 3 at each
     - 1.7, 1.3, 2.6, 1.2
   * - ac (extracted core)
     - ss_cold
     - 5 uA only, no point at 20 uA, after which the deck stops
     - 3.6

Before, the ac deck had lost points at ss_hot and ff_hot, the stability deck at
ss_hot and ff_hot, and the core deck at ss_hot, ff_hot and ss_cold (earlier entries
above). The figures where both solved are unchanged: the receiver's ac deck gives
2.91 to 2.94 kOhm and 2.10 to 2.37 GHz at tt, and the core deck 2.92 to 2.95 kOhm
and 1.72 to 1.91 GHz at tt, as before.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot
     - ff_hot
   * - zt, receiver (kOhm)
     - 2.94 to 3.12
     - 2.64 to 2.70
   * - bw, receiver (GHz)
     - 1.69 to 2.07
     - 2.41 to 2.72
   * - f_low (kHz)
     - 18.1 to 25.6
     - 23.6 to 31.6
   * - loop_pm (degrees)
     - 85.4 to 88.1
     - 77.0 to 87.4
   * - tia_peaking (dB)
     - 0
     - at most 3.2e-5
   * - zt, extracted core (kOhm)
     - 2.94 to 3.11
     - 2.67 to 2.72
   * - bw, extracted core (GHz)
     - 1.44 to 1.77
     - 1.98 to 2.21

The lowest loop_pm is 69.5 degrees at ff_cold in boost at 60 uA, and the core
deck's 5 uA point at ss_cold gives 3.20 kOhm and 1.44 GHz.

Nodesets that stopped the transient
   The decks' own ``.nodeset`` guesses for the bias logic and the rails stopped the
   ``uic`` transient at its first time point (time step too small in the signal
   TIA's input device, ac deck at ss_hot). They are removed, because every node now
   gets its start from the transient.

Bipolar names cut short
   ``show q`` prints instance names cut to 21 characters, so the first ac run at
   ss_hot set no device ``off``. The list now comes from ``listing e``. That run,
   with the node values alone, was stopped after the transient and is not counted.

BOOST_LV ahead of EN
   With BOOST_LV rising with VDDD in the first 50 ns, the stability deck's
   transient stopped at 176 ns at ss_cold (time step too small at CP). BOOST_LV now
   rises with EN at 100 ns, as the sequencer raises it.

Core at ss_cold and 20 uA
   The extracted core at ss_cold and 20 uA still has no operating point. Gmin
   stepping and source stepping fail from the warm start. Scratch copies of that
   run showed that Newton first (``optran 0 1 1``) and the node values without
   the devices ``off`` fail in the same way, so at -40 C it is not the start that
   fails. The cause was not found.

Transient stand-in for the extracted core
   ``benches/core_step.sp`` (bench ``step`` in the core's configuration) wires the
   extracted core with the bias, the integrator and the limiter from their
   schematics as the core's ac bench does, and starts from the ramped power-up
   with ``uic``. BOOST_LV is driven through 50 Ohm, high from EN at 100 ns to
   900 ns and again for 1 us before each new light level. 100 ns into each narrow
   interval a 1 uA light step (40 ps edge) enters IN, and 150 ns later a 1 uA step
   from a bench current source enters INJ. ``tools/step.py`` divides the Fourier
   transform of the derivative of VDATA - VREF, and of VDUMMY, by that of the step
   current over each 150 ns window, and prints zt at 100 MHz, the -3 dB bandwidth
   against 20 MHz, and the peaking above 100 MHz of the worse TIA, at 5, 20 and
   60 uA. A 400 ns boost before each level was tried first: at ss_cold the loop
   was still slewing after the jump from 20 to 60 uA, with VDATA - VREF at 85 mV
   in the window.

   The runs below are ``signoff sim signoff/core.toml step --corner CORNER -j 1``
   on 2026-12-21 and ``... ac`` on 2026-12-20. The stand-in takes 1.7 to 2.2
   CPU-minutes a corner.

   .. list-table::
      :header-rows: 1

      * - Corner
        - zt, step (kOhm)
        - zt, ac (kOhm)
        - bw, step (GHz)
        - bw, ac (GHz)
        - Peaking, step (dB)
      * - tt
        - 2.76 to 2.80
        - 2.92 to 2.95
        - 2.22 to 2.45
        - 1.72 to 1.91
        - 0.05 to 0.09
      * - ss_hot
        - 2.88 to 3.06
        - 2.94 to 3.11
        - 1.59 to 1.93
        - 1.44 to 1.77
        - 0.06 to 0.12
      * - ss_cold
        - 2.73 to 2.79
        - 3.20 (5 uA only)
        - 2.43 to 2.64
        - 1.44 (5 uA only)
        - 1.76 to 2.51

   The stand-in does not reproduce the ac figures. At tt it reads zt 5 % low and bw
   18 to 28 % high, and at ss_cold its signal TIA rings near 1.7 GHz, which gives
   1.76 to 2.51 dB of peaking where the ac bench shows a bandwidth of 1.44 GHz at
   5 uA and the receiver's stability deck at most 0.002 dB on the schematic. The
   dummy TIA peaks by at most 0.02 dB, with a bandwidth of 0.54 to 0.89 GHz at
   VDUMMY. Scratch runs at tt placed the difference in the simulation rather than
   in the method (scratch copies of the tt runs, 2026-12-20). A 1 uA step in a
   transient from the core ac deck's own operating point at 5 uA gave 2.79 kOhm and
   2.26 GHz against 2.94 kOhm and 1.72 GHz from the ``.ac`` of the same run. The
   trapezoidal method, a reltol of 1e-6, and time steps forced to 5 ps over the
   first 5 ns all gave the same figures within 5 %. With ``selft=0`` put back on
   every extracted npn13G2 the ``.ac`` still gave 1.72 to 1.90 GHz and the stand-in
   2.22 to 2.42 GHz, so self-heating is not the cause. One rppd alone agrees
   between ``.ac`` and transient within 1.3 % up to 3 GHz, and the schematic's
   signal TIA alone, with 50 fF at its output, within 0.2 % up to 100 MHz and 5 %
   up to 1 GHz. In the core deck's run at tt the difference is already in VDATA
   alone, which reads 2.89 kOhm at 20 MHz and 2.85 kOhm at 100 MHz in the transient
   against 2.98 kOhm in the ``.ac``. The device whose transient and small-signal
   models differ was not found.

   The ringing at ss_cold depends on the time step. A scratch copy of the
   ss_cold run with time steps forced to 5 ps over the first 5 ns after the 5 uA
   light step, and to 20 ps up to 20 ns, moved the resonance from 1.68 to
   2.16 GHz and raised the peaking from 1.76 to 3.1 dB (``signoff sim
   signoff/core.toml step --corner ss_cold``, 2026-12-21, and its scratch copy).
   The stand-in's peaking at ss_cold is therefore not a settled figure in either
   direction, and the stand-in does not measure the same quantity as the ac
   bench. On the project's extraction, with selft=0 put back, the warm-started ac
   bench solves every light level at all five corners, ss_cold at 20 uA included
   (``signoff sim signoff/core.toml ac``, 2026-12-21), so the stand-in, its
   measurement and its rows were removed.

Wake-up and offset runs after the warm start
--------------------------------------------

Boost interval at ss_cold
   With 85 boost cycles the largest offset between READY and 5 us was 2.06 mV at
   ss_cold (``signoff run signoff/cadlightfront.toml``, 2026-12-20). The header
   opens late at -40 C, and a run with 95 cycles shows the loop still 23 mV from
   balance at 700 ns, where 85 cycles end, and 1.6 mV at 783 ns. With 95 cycles
   the wake deck gave:

   .. list-table::
      :header-rows: 1

      * - Corner
        - t_ready_ns
        - offset_step_mv
        - offset_after_ready_mv
      * - tt
        - 863.2
        - 0.040
        - 0.383
      * - ss_cold
        - 863.7
        - 0.188
        - 0.343
      * - ss_hot
        - 863.8
        - 0.117
        - 0.542

   The ss_cold run is ``signoff sim signoff/cadlightfront.toml wake --corner
   ss_cold`` (2026-12-20). The tt and ss_hot runs went past the bench's 25-minute
   guard on a machine loaded by other runs, so the decks that signoff wrote were
   run to the end with ngspice directly (2026-12-21, 19 and 18 CPU-minutes with
   the 2.5 us of the light step below). 90
   cycles would end the boost interval at 743 ns, where the ss_cold offset still
   moves between 2.5 and 3.4 mV, so 95 cycles were taken. wake_time keeps 13.6 %
   of margin against the 20 % aimed at.

Wake-up over mismatch
   The offset at READY is the boost path's offset, which the narrow loop removes
   only after READY (design review, N3). ``make mismatch`` runs the wake deck over
   five mismatch samples at tt and ss_cold through ``signoff/mismatch.toml``, which
   holds both wake offsets of every sample to 2 mV. On the tree with 95 boost
   cycles, before the limiter, bias and pair-discharge changes of the stress work
   (``signoff sim signoff/mismatch.toml wake --corner tt,ss_cold --samples 5``,
   2026-12-21, 147 CPU-minutes for the twelve runs):

   .. list-table::
      :header-rows: 1

      * - Corner
        - offset_step_mv
        - offset_after_ready_mv
      * - tt, 5 samples
        - 0.10 to 0.47
        - 0.39 to 1.28
      * - ss_cold, 5 samples
        - 0.11 to 0.53
        - 0.30 to 1.03

   The offset at READY spreads with a sigma of 0.71 mV at tt and 0.56 mV at
   ss_cold, and the offset at 5 us with 0.52 and 0.39 mV. The largest offset
   after READY, 1.28 mV at tt (sample 3), leaves 36 % of the 2 mV.

   The same runs on the merged tree, with the limiter, bias and pair-discharge
   changes, the wake deck at a reltol of 5e-4 and the core decks' 1 ns steps
   (``signoff sim signoff/mismatch.toml wake --corner tt,ss_cold --samples 5 -j
   4``, 2026-12-21, 99 CPU-minutes for the twelve runs on a loaded machine):

   .. list-table::
      :header-rows: 1

      * - Corner
        - offset_step_mv
        - offset_after_ready_mv
      * - tt, 5 samples
        - 0.06 to 0.38
        - 0.26 to 0.95
      * - ss_cold, 5 samples
        - 0.12 to 0.54
        - 0.20 to 0.69

   The offset at READY spreads with a sigma of 0.49 mV at tt and 0.37 mV at
   ss_cold, and the offset at 5 us with 0.38 and 0.29 mV. The largest offset
   after READY, 0.95 mV at tt (sample 3), leaves 53 % of the 2 mV.

Crossed corners on the merged tree
   ``make crossings`` on the tree with the warm start, the limiter, bias and
   pair-discharge changes and 95 boost cycles (2026-12-21, 24 minutes, 31
   CPU-minutes) met every row at all six crossings except one run. At ff devices
   with wcs resistors and capacitors, -40 C and 2.625 V, the stability deck's
   ramped power-up stopped at 158 ns with a time step too small at VDDSW. The
   deck went on from the state it had reached, solved every point and printed
   61.7 to 84.0 degrees, but signoff voids the run, and the crossings table had
   shown those figures because it looked only for lines that begin with an error.
   It now counts an aborted analysis as a failed run. The same kind of stop, in
   the signal TIA's input device at 187 ns, ended one of the 200 warm-started
   offset runs (below). The case was listed, and the entries that follow the
   next one give its cause and mend.

   ``make crossings`` on the tree with the power-up's 1 ns steps (2026-12-21, 24
   minutes, 35 CPU-minutes beside other runs) met every row at all six crossings,
   with no failed run. The thinnest figure is loop_pm at ff devices with wcs
   passives, 61.65 degrees in boost at 60 uA, 2.7 % above the limit.

Core decks at the cold corners after the stress changes
   The core's ac and stability decks on the project's extraction solved every
   point at all five corners on 2026-12-21 (``signoff sim signoff/core.toml ac
   stab``), on the tree before the limiter's input resistors and cascode bias,
   the bias block's sg13_hv input inverters and the pair discharge came in. In
   ``.ci/run`` on a clean clone of 2d6b7f3, with those changes, the ac deck's
   ramped power-up stopped at ss_cold at 176 ns with a time step too small in a
   pair cell of the extraction (``xcore.x171``), and the stability deck found no
   operating point at ss_cold for 5 uA in boost and at ff_cold for 20 uA in boost.
   The receiver's decks on the schematic solved every point at every corner in
   the same run. The changes were checked at the cold corners on the schematic
   only, and the core's decks were not run on them before the clean-clone run.
   Two scratch copies of the tree ran the core's ac deck at ss_cold afterwards
   (``signoff sim signoff/core.toml ac --corner ss_cold``, 2026-12-21). Without the
   pair discharge it solved all three light levels (3.20 to 3.22 kOhm, 1.41 to
   1.58 GHz), and so it did with the limiter and bias block of before and the
   discharge kept (3.21 to 3.22 kOhm, 1.43 to 1.60 GHz). No single change is the
   cause, and the stability deck was not run on either copy. The four rows stay
   open.

Stops at the header opening
   Probes of the two stopped power-ups, the core's ac deck at ss_cold and the
   stability deck at the crossing of ff devices with wcs passives at -40 C and
   2.625 V, saved every node and stopped as the decks did (176.2 and 157.8 ns).
   Both stop at the same event. The settling delay's output has just begun to
   rise, and within the next step the header driver, the rail pull-down and the
   header gate switch in about 1 ns, while the transient was taking steps at its
   5 ns limit. The device or node named (a pair cell, VDDSW) is on the switched
   rail, where every node was still within 0.2 mV of VSS. Once that step failed,
   no shorter step recovered, down to 6e-21 s. The ac probe ran through with steps
   of at most 1 ns, and also with its stop time moved to 177 ns, which shortened
   the step across the event. The probes also show the rail floating at the
   opening. The pull-down is released by open_n while the header gate still has
   to fall from VDDA to the header's threshold, and the 2 pF Miller capacitor
   takes VDDSW 0.195 V below VSS at ss_cold and 0.175 V at the crossing for about
   40 ns before it rises. Copies of the ac probe without the Miller capacitor, or
   with 1 kOhm holding VDDSW, ran through.

Rail held until the header conducts (first attempt)
   The pull-down was driven by the header gate alone, with its pmos widened from 4
   to 16 um so that it trips near the header's own threshold. VDDSW then stayed
   within 2 mV of VSS, the pull-down let go 15 ns (ss_cold) and 27 ns (the
   crossing) after the header began to conduct, and VDDSW reached 2 V within
   0.4 ns of its former time with the same 17 and 19 mA peaks. On a scratch copy
   of the tree (``signoff sim signoff/core.toml ac --corner ss_cold``, ``...
   stab`` at ss_cold and ff_cold, ``signoff sim signoff/cadlightfront.toml ac
   stab pd --corner ss_cold`` and ``signoff sim signoff/crossings.toml stab
   --corner ff_passives_slow``, 2026-12-21) both power-ups ran through and the
   crossing solved every point. The core's stability deck still found no point at
   5 uA in boost at ss_cold and ff_cold, the core's ac deck none at 60 uA at
   ss_cold, and the receiver's stability deck
   at ss_cold, which had solved before, stopped at 175.8 ns at the same event
   (``xinteg.amp_p``). A probe of that stop ran through with the pair discharge
   taken out, with the limiter's cascode-base diodes taken out, or with steps of
   at most 1 ns. The stop comes and goes with small changes anywhere on the rail,
   as the two scratch copies of the entry above also showed, so the rail's float
   is not its cause. The change was not kept, because the step limit of the third
   attempt mends every stop without it, and it adds an overlap of the pull-down
   and the header. The dip of VDDSW forward-biases the n-wells on the rail by
   0.2 V at most, far below a diode drop.

Cold solves from the transient's junction voltages (second attempt)
   The stability deck's points at the cold corners fail in another way. Its
   power-up runs through and the solve from the warm start fails. The 5 uA boost
   point at ss_cold was solved alone from the deck's own starting values. With
   every npn13G2 off, as the warm start sets them, dynamic and true gmin stepping
   and source stepping failed, and so did Newton alone with gmin held at 1e-6 or
   1e-9 S and 1000 iterations. From the same node values with no device off,
   Newton solved it at once, with VDATA and VREF 0.7 uV apart and VDDSW as in
   the transient. Taking out the pair discharge or the limiter's cascode-base
   diodes did not help. The off start was made for 125 C, and on the extraction
   at -40 C it is the start that fails. ``tools/warm_start.py`` now takes
   ``--off-from``, a temperature below which no device is set off, and the core's
   ac and stability decks give it 0 C. With the first attempt's bias block the
   core's stability deck then solved every point at ss_cold (71.7 to 85.1
   degrees, 0 dB) and ff_cold (65.1 to 84.4 degrees, at most 0.015 dB), and the
   ac deck every light level at ss_cold (3.20 to 3.22 kOhm, 1.41 to 1.58 GHz),
   on the scratch copy (``signoff sim signoff/core.toml ac stab --corner
   ss_cold`` and ``... stab --corner ff_cold``, 2026-12-21). The receiver's decks
   keep the off start, with which they solve at every corner.

Steps of 1 ns in the power-up (third attempt)
   The five decks that start from the ramped power-up (ac, stability, overload
   and the core's ac and stability) now limit its steps to 1 ns, about one gate
   delay of the bias logic, on the bias block as it was. The runs below are
   ``signoff sim signoff/core.toml ac stab``, ``signoff sim
   signoff/cadlightfront.toml ac stab pd`` and ``... overload``, each with
   ``--corner CORNER -j 1``, on 2026-12-21.

   .. list-table::
      :header-rows: 1

      * - Corner
        - zt, core (kOhm)
        - bw, core (GHz)
        - Peaking, core (dB)
        - loop_pm, core (deg)
        - zt, receiver (kOhm)
        - bw, receiver (GHz)
        - Peaking, receiver (dB)
        - loop_pm, receiver (deg)
        - ipd (uA)
        - overload (V)
      * - tt
        - 2.89 to 2.92
        - 1.69 to 1.86
        - 0
        - 75.6 to 86.3
        - 2.87 to 2.91
        - 2.00 to 2.22
        - 0.0014
        - 80.7 to 86.4
        - 0.20
        - 1.128
      * - ss_cold
        - 3.20 to 3.22
        - 1.41 to 1.58
        - 0
        - 71.7 to 85.1
        - 3.20 to 3.22
        - 1.69 to 1.93
        - 0.0023
        - 74.6 to 85.1
        - 0.074
        - 1.020
      * - ss_hot
        - 2.91 to 3.09
        - 1.39 to 1.65
        - 0
        - 82.3 to 88.1
        - 2.91 to 3.08
        - 1.58 to 1.88
        - 0
        - 85.3 to 88.1
        - 0.074
        - 1.162
      * - ff_cold
        - 2.69
        - 2.13 to 2.27
        - 0.015
        - 65.1 to 84.4
        - 2.66
        - 2.63 to 2.83
        - 0.041
        - 69.6 to 84.4
        - 0.66
        - 1.154
      * - ff_hot
        - 2.63 to 2.69
        - 1.94 to 2.16
        - 0
        - 72.6 to 87.4
        - 2.60 to 2.66
        - 2.28 to 2.53
        - 2.9e-5
        - 76.9 to 87.4
        - 0.66
        - 1.441

   Every point solved at every corner. The receiver's figures are those of
   ``.ci/run`` on 2d6b7f3 within the last digit, f_low included (18.0 to
   67.2 kHz), and the core's equal the first and second attempts' where both
   solved, because the steps change only the starting values. The lowest margin
   is the core's boost loop at ff_cold and 60 uA (65.1 degrees), as on the tree
   before the stress changes. At the six crossings the ac and stability decks
   (``signoff sim signoff/crossings.toml ac stab --corner CROSSING -j 1``,
   2026-12-21) gave the figures of ``make crossings`` on 2d6b7f3 within the last
   digit, and at ff devices with wcs passives the stability deck solved every
   point, with 61.7 to 84.0 degrees and at most 0.042 dB. The core's stability
   deck at ss_cold took 150 s against 135 s with steps of 5 ns, on a shared
   machine. The four rows of the core and the crossing's case leave the pending
   list.

Offset bench without the temperature sweep
   The offset bench reaches each sample's operating point by a temperature sweep
   from -40 C in 5 C steps, and its 200 runs took 83 of the 192 CPU-minutes of
   ``.ci/run`` (review of the corners work). Most of a run is the fresh solve
   that starts the sweep (about 16 s), and each step costs about 0.6 s. Three
   shorter starts were run on 2026-12-20 and 2026-12-21 (``signoff sim
   signoff/cadlightfront.toml offset --corner CORNER``), and none is taken:

   - the sweep from 40 C below the corner (85 C at ss_hot and ff_hot): the fresh
     solve at 85 C failed on ss_hot, 5 uA, sample 5, which solves from 80 C;
   - the sweep from 60 C below the corner: the fresh solve at 65 C failed on
     two of the 80 samples at ff_hot;
   - the start from the ramped power-up's node values with every npn13G2 off,
     as the ac and stability decks now do, at tt, ss_hot and ff_hot, with the
     fresh solve kept at -40 C: 199 of 200 runs solved, with offsets within
     0.02 uV of the sweep's, in 65 CPU-minutes against 83. On ss_hot, 5 uA,
     sample 19 the ramped transient stopped at 187 ns with a time step too small
     in the signal TIA's input device, and signoff voids a run on any ngspice
     error, so the deck cannot fall back to the sweep.

   The bench keeps its sweep from -40 C, with which every one of the 200 runs
   solved.

   Scratch copies of the run decks, run with ngspice on 2026-12-21 with ``option
   acct`` and ``set ngdebug``, showed where the time goes. A fresh solve is
   dynamic gmin stepping with up to 400 Newton iterations a step, at 2.5 to 3 ms
   an iteration. Its path from 1e-3 S a node down to the 1e-12 S of ``rshunt``
   crosses two steep regions (ss_cold, 50 uA, sample 18). Near 2.6e-5 S the bias
   block's header turns on and VDDSW rises from 0 to 2.36 V, and near 1e-7 S the
   integrator's output leaves its rail as the offset loop closes. Steps fail there, each failed step spends
   the whole iteration limit, and a fresh solve takes 3000 to 5400 iterations. In
   the sweep, every point from the fourth on solves in about seven iterations, but
   the second and third always fall back to a fresh solve, whatever the step (a
   sweep of BOOST_LV in 1 mV steps does the same, and 1500 iterations at those
   points did not converge). A run at tt or 125 C therefore makes three fresh
   solves, 14430 iterations at ff_hot, 5 uA, sample 7, and a temperature point
   costs about 0.25 s besides its iterations.

   The attempts that followed, each on the schematic and counted over the runs
   named:

   - every npn13G2 ``off`` before the -40 C solve gave exactly the same iteration
     counts as without (1313, 1075 and 2371 at 50, 100 and 200 iterations a step,
     ff_cold, 5 uA, sample 7);
   - 100 iterations a gmin step cut the -40 C solve of ff_cold, 5 uA, sample 7
     from 4371 to 1075 iterations, but ss_cold, 50 uA, sample 18 found no
     operating point (``signoff sim signoff/cadlightfront.toml offset --corner
     ss_cold -j 1`` on a scratch copy, 39 of 40). 150 failed on that sample as
     well, and 100 with ``nodedamping`` failed 3 of the 40 runs at ff_cold;
   - 200 iterations a gmin step solved all 80 runs at the cold corners, but with
     10 C steps the second point of tt, 5 uA, sample 16, a fresh solve at -23 C,
     failed;
   - larger steps let the second and third points converge in some runs (82.5 C
     steps at ff_hot, 5 uA, sample 7: 1192 iterations in all) and not in others
     (a single 60 C step from -40 C fell back to a fresh solve there), so no step size was taken;
   - a second deck loaded with the cold solution as nodesets, as ``warm_start.py``
     writes it, with true gmin stepping from 1e-8 S behind Newton, solved the
     sweep of ff_hot, 5 uA, sample 7 from -40 C to 125 C in 382 iterations, but
     started at -35 C with 10 C steps its first point failed, with and without
     the npn13G2 off. It was not pursued further.

   The bench now allows 200 iterations a gmin step in place of 400 and keeps
   the 5 C steps, so the sweep's three fresh solves stay at -40 to -28 C, where
   every sample has solved. Every run solved, and every offset agrees with the
   bench's before to within 0.001 uV. The runs are ``signoff sim
   signoff/cadlightfront.toml offset --corner CORNER -j 1`` (``-j 2`` for ff_cold
   before) on 2026-12-21, one after the other on a machine shared with other
   runs, and the CPU time is that of the whole command (``time``). The runs after
   were made on a scratch copy of the tree whose deck differs from this one only
   in its comments and, for the cold corners, which solve once at -40 C, in the
   sweep's step.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Solved at 5 uA
        - Solved at 50 uA
        - CPU-minutes before
        - CPU-minutes after
      * - tt
        - 20 of 20
        - 20 of 20
        - 32.4
        - 20.3
      * - ss_cold
        - 20 of 20
        - 20 of 20
        - 7.6
        - 4.4
      * - ss_hot
        - 20 of 20
        - 20 of 20
        - 36.2
        - 29.0
      * - ff_cold
        - 20 of 20
        - 20 of 20
        - 7.9
        - 4.5
      * - ff_hot
        - 20 of 20
        - 20 of 20
        - 46.1
        - 27.9

   The 200 runs took 86.1 CPU-minutes against 130.2, which is still far
   from the 30 aimed at. A cheaper start needs either a fresh solve that does not
   stall in the two steep regions or a sweep whose second and third points
   continue from the first, and neither was found.

Low cut-off from a light step
   Before the warm start solved the ac deck at 125 C, the wake deck was run on to
   7.7 us with a 1 uA light step at 5.2 us, and a fit of one exponential to the
   2.4 us after the step was to stand in for f_low. The record is not a single
   exponential. At tt it moves on by 0.12 mV for about 50 ns after the step and
   decays slowly for the next 0.3 us before the loop's own decay, and at ss_hot
   it stays flat for about 0.5 us. The fit gave 28.9 kHz at ss_hot, where the ac
   deck gives 22.5 kHz at 20 uA, and found no time constant within 0.2 to 100 us
   at tt (40.2 kHz from the ac deck). The ac deck now solves at every corner, so
   the step was dropped and the wake deck ends at 5.2 us again.

Signoff on the project's extraction
-----------------------------------

The core's configuration simulates ``build/core/core_selft.spice``, which
``tools/selft.py`` makes from signoff's extracted netlist. The netlist is copied
line by line, and ``selft=0`` is appended to each of its 338 npn13G2 instances,
the 68 dummies of the pair's ring included, so self-heating is off as in the
schematic. Nothing else changes, which keeps every coupling capacitor of the
extraction (1761 fF of wiring). ``make selft`` writes it from ``signoff extract
signoff/core.toml core -D extracted=``, which gives Magic's own netlist while the
configuration names the project's, and ``make test``, ``make check`` and ``make
core`` make it first. signoff's LVS matched it against the schematic (297 devices
and 10 ports) and its pex check took it with its 1761 fF (``signoff run
signoff/core.toml --only lvs,pex``, 2026-12-20).

The configuration holds the receiver's stability rows and its eye at tt on this
netlist. Its benches wire the extracted core to the bias block, the integrator and
the limiter from their schematics as ``rx`` does, without the wire loads that the
receiver puts on the core's nets.

========= ==================== =============================================
bench     deck                 rows
========= ==================== =============================================
stab      benches/core_stab.sp tia_peaking, loop_pm at every corner
eye       benches/core_eye.sp  eye, function_tt at tt
========= ==================== =============================================

The stability deck is the receiver's, with Tian's probe at INJ and the same
printing. In narrow mode one sweep of the current injection to 20 GHz gives both
the loop gain and the dummy's closed-loop response, so the deck solves 15
operating points instead of 18. The eye deck is the receiver's
eye deck with ``rx_top`` wired around the extracted core.

Boost margin before and after selft=0
   The boost-mode part of the stability deck at ff_cold and 60 uA, alone in a
   scratch copy, gave 65.3 degrees at 11.27 MHz on Magic's netlist
   (``signoff sim`` with ``-D extracted=``) and 65.1 degrees at 11.33 MHz on the
   project's, both on 2026-12-20. Self-heating therefore moves the margin by a
   quarter of a degree. The 59.3 degrees in the entry on coupling in the pair's
   wiring were taken in the receiver's configuration before the integrator was
   redrawn, and the difference was not traced further. The run on Magic's
   netlist took 157 CPU-seconds and the run on the project's 85.

Operating points at ff_cold
   With the receiver's setting (gmin stepping from a factor of 1e5, 200 Newton
   iterations a step) the deck found no operating point at ff_cold for 20 uA in
   boost mode, and the 5 uA point needed source stepping (``signoff sim
   signoff/core.toml stab --corner ff_cold``, 2026-12-20). Scratch runs of that
   point alone solved it with factors of 10 and of 100 (100 Newton iterations a
   step) and failed with 1e3, 1e5 and with KLU. With KLU the 5 uA point failed as
   well. The factor of 100 then solved every point at ff_cold and tt, but lost
   ss_cold at 5 uA in boost mode, where the receiver's setting solves every point.
   signoff voids a run on any ngspice error, so a deck cannot fall back to a
   second setting after a failed solve. The deck therefore takes the receiver's
   setting where the supply is below 2.45 V (the slow corners) and the factor of
   100 elsewhere, which also takes tt from 6.7 to 4.1 CPU-minutes with the same
   figures.

Stability on the extraction
   The table gives the stability deck on the project's netlist (``signoff sim
   signoff/core.toml stab --corner CORNER``, 2026-12-20 and 2026-12-21) over 5,
   20 and 60 uA. Peaking is the larger of the signal and the dummy TIA, and the
   CPU time is that of the whole run.

   ======== ============== ============== ============ =========
   corner   boost (deg)    narrow (deg)   peaking (dB) CPU (min)
   ======== ============== ============== ============ =========
   tt       75.5 to 79.1   85.3 to 86.3   0            4.1
   ss_cold  71.7 to 77.3   84.0 to 85.1   0            9.9
   ss_hot   83.3 to 84.6   none           none         4.3
   ff_cold  65.1 to 70.5   83.1 to 84.4   0.015        4.3
   ff_hot   76.9 at 5 uA   none           none         1.9
   ======== ============== ============== ============ =========

   Both rows hold with margin where the deck solves. The least margin is at
   ff_cold and 60 uA in boost mode, and the largest peaking is the dummy's at
   ff_cold and 60 uA. The deck found no operating point at ss_hot for 60 uA and
   at ff_hot for 20 uA, both in boost mode, and stopped there as the receiver's
   decks do at 125 C (the entry on operating points at the hot corners). The
   boost figures at those corners are from the light levels before. With the
   factor of 100, ss_hot already failed at 20 uA. Scratch copies at ff_hot with
   the receiver's setting solved 20 uA (74.7 degrees) and failed at 60 uA, and
   with a factor of 10 failed at 20 uA, so no setting tried reaches the narrow
   mode at either hot corner. The longest run, 9.9 CPU-minutes at ss_cold, is
   about 40 CPU-seconds for each of its 15 operating points, almost all of it in
   gmin stepping, because ngspice solves the operating point again before every
   sweep. Scratch copies at ss_cold with factors of 10 and 1e3 gave the same
   figures for the first twelve sweeps at the same pace and were stopped.

Eye at tt on the extraction
   The eye deck gave 1057 mV with no bit error at tt, READY at 883 ns and
   12.6 mA of supply current (``signoff sim signoff/core.toml eye --corner tt``,
   2026-12-20). The run took 12.6 CPU-minutes. A scratch copy with KLU gave the
   same figures in 12.1 CPU-minutes. The deck keeps the default solver, because
   KLU lost an operating point in the stability deck.

Transimpedance and bandwidth on the project's netlist
   The core's ac bench, unchanged, now solves every light level at ss_cold, where
   it lost 20 uA on Magic's netlist, and each run took about one CPU-minute
   (``signoff sim signoff/core.toml ac --corner CORNER``, 2026-12-21). It still
   finds no operating point at 5 uA at ss_hot and ff_hot.

   ======== ============== ===============
   corner   zt (kOhm)      bw (GHz)
   ======== ============== ===============
   tt       2.92 to 2.95   1.72 to 1.90
   ss_cold  3.21 to 3.22   1.43 to 1.60
   ss_hot   none           none
   ff_cold  2.71 to 2.72   2.14 to 2.27
   ff_hot   none           none
   ======== ============== ===============


Stress rows after the corners review
------------------------------------

The entries below were met on 2026-12-20 and 2026-12-21 while mending the stress
run at ss_cold and the vce and lv_mos rows. Runs named ``probe`` were scratch
copies of a stress part, started from the same power-down state as the part and
simulated with the part's own ngspice settings; they are not kept in the project.

The stall at ss_cold was an oscillation
   A probe of the overload part at ss_cold, saving VDATA, VREF, the limiter's
   first-stage nodes and the signal TIA's nodes, took 285 s for its first 1.1 us:
   10626 time points, a median step of 50 ps, set by the clock's 100 ps edges.
   From about 1.5 ns after the step from darkness to 200 uA at 1.125 us, VDATA
   rings with a growing amplitude, and from 1127.5 ns it holds a limit cycle at
   5.16 GHz: VDATA between 1.35 and 1.48 V, the TIA's feedback node 100 mV peak
   to peak, and the limiter's first stage switching fully (300 mV on out1p). The
   steps fell to 3 to 12 ps, about 40 a period, so the run needed ten times the
   time points a nanosecond of the light before. Nothing collapsed: the solver
   followed a real oscillation, and at 27 ms a time point the 250 ns of light left
   would have taken more than 20 minutes.

   The loop is the signal TIA with its clamp on, loaded by the limiter's input.
   Under 200 uA at -40 C the clamp transistor carries most of the light at a Vbe
   of 0.86 to 0.90 V, so its emitter is a far lower feedback impedance than RF,
   and its base node VK, fed from the clamp divider, moves 13 mV in phase with the
   feedback node: the base is not held at 5 GHz. The dummy TIA, with the same clamp
   on under the loop's injection but no limiter on its output, stays still (2 mV
   on VREF). Scratch copies of the same probe, run to 1.135 us, placed the
   limiter in the loop:

   .. list-table::
      :header-rows: 1

      * - Change in the probe
        - VDATA after the step
      * - none, with the limiter of the vce mend below
        - limit cycle, 132 to 139 mV peak to peak
      * - limiter without its neutralising capacitors
        - settles within 1 ns
      * - 0.5 pF from VK to VSS
        - limit cycle, 184 mV peak to peak
      * - 150, 200 or 300 ohm (178, 237 or 354 ohm at ss_cold) in series with
          each limiter input
        - settles; 6.1, 4.1 and 2.3 mV peak to peak between 1126.2 and
          1127.5 ns, under 0.5 mV after

   The neutralising capacitors return the in-phase first-stage output to each
   input. Above a few GHz that output lags, and the return then presents a
   negative conductance at the input, largest at ss_cold where the stage gain is
   highest; with the TIA's output in its clamped state it is enough to oscillate.
   Smaller neutralising capacitors (squares of 2.6 and 2.25 um instead of 3.2 um)
   cost the limiter bench 0.48 and 0.64 GHz of bandwidth at tt, so the cure is a
   resistor of 200 ohm (rppd, 1.5 um by 1 um) in series with each input, ahead of
   the units and the neutralising capacitors. The limiter bench's figures are in
   the next entry. The overload part at ss_cold then ran to its end in 5.2 CPU
   minutes.

Limiter first stage under the step from darkness
   A probe of the overload part at ff_hot shows the cause. In the darkness before
   the step VDATA is at 1.49 V while VREF is still at 1.12 V, because the loop has
   not yet slewed its injection back. The VREF side of the first stage is off, its
   cascode carries no current, and the units' common collector (mid_p) floats up
   to 2.27 V, 0.34 V under VDDSW. When the light returns, VDATA and with it the
   common emitter fall by 0.35 V within a nanosecond, while mid_p stays up until
   the VREF side turns on: 1.648 V at 1125.5 ns. At the steady 200 uA the units
   already sit at VDDSW less the input common mode, 1.47 V, which is the overload
   row's figure, so the step adds 0.18 V to a DC level that is at the limit.

   The one attempt recorded: the cascode bases leave VDDSW for a node held at
   most two diode drops above the common emitter (two diode-connected npn13G2 of
   Nx=1 from it to the common emitter, 5 kOhm from VDDSW, 0.5 pF to VDDSW). The
   units then keep about one Vbe of Vce wherever two drops fit under VDDSW: 0.57
   to 0.74 V at ff_hot and 0.54 to 0.81 V at tt over the limiter bench's input
   range of 1.0 to 1.9 V. At the cold corners and the top of the range the diodes
   carry no current and the bases sit 13 mV under VDDSW at ss_cold. In the probe
   at ff_hot the units reached 1.159 V and the cascodes, which now take the rest
   of the stage's voltage, 1.28 V.

   ``signoff sim signoff/cadlightfront.toml lim --corner CORNER``, before and
   after both limiter changes:

   .. list-table::
      :header-rows: 1

      * - Corner
        - gain_db
        - bw_ghz
        - cin_ff
        - vce_max_v
      * - tt
        - 46.51 to 46.33
        - 1.90 to 1.67
        - 51.9 to 53.5
        - 1.18 to 1.00
      * - ss_cold
        - 53.32 to 53.22
        - 2.51 to 2.33
        - 32.4 to 32.5
        - 1.08 to 1.08
      * - ss_hot
        - 40.36 to 40.12
        - 1.34 to 1.17
        - 77.4 to 78.1
        - 1.06 to 0.94
      * - ff_cold
        - 51.56 to 51.38
        - 2.94 to 2.59
        - 30.2 to 32.9
        - 1.31 to 1.12
      * - ff_hot
        - 38.19 to 37.87
        - 1.56 to 1.33
        - 63.2 to 67.4
        - 1.30 to 1.08

   The limiter bench takes its input through 1.5 kOhm, and most of the
   bandwidth lost is the input resistors' (the cascode change alone gave 1.83 GHz
   at tt, 2.50 GHz at ss_cold and 1.47 GHz at ff_hot). Gain moves by at most
   0.32 dB. The bench's Vce over its input range fell from 1.31 V (ff_cold) to
   1.12 V at most.

Input inverters of the bias block in thick oxide
   The third attempt on the thin-oxide row (thin-oxide peaks at the fast corners,
   above) is now in ``circuits/bias.sp``: the EN and BOOST_LV input inverters are
   sg13_hv devices. With the clock gate's input size (2 um PMOS, 1 um NMOS) the
   restart part stopped at ss_cold, at 654.1 ns, with a time step too small in
   the signal TIA's gain transistor. That is the end of the first clock edge
   after EN rose again, with the TIA unpowered, its gain transistor saturated by
   the 60 uA of light and several nodes of the limiter and the integrator pair
   0.3 to 0.4 V below ground. The original bias block passes the same point with
   a step of 0.14 ps, and with the original limiter the new inverters stop at the
   same point, so it is the inverters' change, a numerical one. Scratch copies
   with 40 or 100 Newton iterations a time point, or gmin at 1e-11, stopped there
   too. Inverters of twice that size (4 um and 2 um) ran through, and they are
   the ones in the design.

Receiver figures after the changes
   On the tree with both limiter changes and the new input inverters
   (``signoff sim signoff/cadlightfront.toml BENCH --corner CORNER``, 2026-12-21):
   the eye at ff_hot is 942 mV with no bit errors (949 mV before), 13.4 ps of
   duty-cycle distortion and 26.3 ps of jitter at the crossing, and 14.0 mA of
   supply current. At tt it is 1056.5 mV with no bit errors, the crossing at
   42.9 % of the swing, 12.2 ps of distortion and 32.6 ps of jitter (42 %, 14.3 ps
   and 34.9 ps before). The wake deck at tt gives READY after 783.2 ns, an offset step of
   0.047 mV and 0.47 mV after READY; the pd deck at ff_hot gives 0.66 uA. The
   overload deck gives 1.128 V (tt), 1.020 V (ss_cold), 1.154 V (ff_cold) and
   1.441 V (ff_hot, 1.471 V before), and at ss_hot its sweep no longer finds the
   operating point at darkness. The original tree solves it there (1.199 V), and
   scratch copies with either change alone, the limiter's or the inverters', fail
   it, which is the behaviour at 125 C described under operating points at the hot
   corners. The ac deck still finds no operating point at ss_hot and ff_hot, as
   before.

Integrator pair at power-down
   With the limiter mended, the highest npn Vce at ff_hot is 1.548 V, in the
   VREF-side units of the integrator's input pair, 6 ns after EN falls in
   darkness at the end of the overload part. The rail pull-down takes VDDSW from
   2.6 V to 0.1 V in about 3.5 ns; the pair's common emitter falls with VDATA and
   VREF, while the collector net CN, no longer fed, stays up (1.72 V against
   0.17 V at 1481.2 ns). A probe of the original tree at ff_hot gives 1.545 V at
   the same moment, hidden then under the limiter's 1.648 V, so it is not new. The
   same event sets the row at ss_hot (1.248 V) and ff_cold (1.337 V). It needs a
   discharge path for CP and CN in the integrator when the rail falls.

   An sg13_hv nmos (10 um by 0.45 um) now joins each of CP and CN to VDDSW, with
   its gate on the collector net. In operation the gate sits on the source, about
   0.9 V below VDDSW, so it is off; when the rail falls a threshold below the
   collector net, it conducts and takes the net down with VDDSW. A diode-connected
   npn13G2 would do the same, but would hold its emitter junction 0.9 V in reverse
   for as long as the receiver runs. With the nmos the stress bench gave 1.460 V at
   ff_hot, set by the signal TIA's follower under 200 uA, the level that the
   overload row also shows (``signoff sim signoff/cadlightfront.toml stress
   --corner ff_hot``, 2026-12-21, 13 CPU minutes with the three parts side by
   side).

Stress results
   The stress bench's own command (``python3 tools/stress_run.py
   benches/stress_overload.sp benches/stress_restart.sp benches/stress_wake.sp``,
   ``STRESS_JOBS=2``) was run with the environment that signoff gives it, on
   2026-12-21:

   .. list-table::
      :header-rows: 1

      * - Corner
        - vce_max_v
        - Highest npn
        - lvmos_max_v
        - Highest thin-oxide MOS
        - CPU minutes (overload, restart, wake)
      * - tt
        - 1.326
        - limiter output stage, restart part
        - 1.245
        - READY buffer (buf_4)
        - 5.3, 5.7, 5.9
      * - ss_cold
        - 1.421
        - limiter output stage, wake part
        - 1.209
        - BOOST_LV buffer (buf_1)
        - 5.2, 5.4, 5.8
      * - ss_hot
        - 1.248
        - integrator pair at power-down
        - 1.185
        - READY buffer
        - 4.5, 4.6, 5.3
      * - ff_cold
        - 1.337
        - integrator pair at power-down
        - 1.2965
        - READY buffer, as EN and READY fall
        - 5.0, 5.4, 5.9
      * - ff_hot
        - 1.548
        - integrator pair at power-down (limiter units 1.159, TIA followers 1.460)
        - 1.286
        - BOOST_LV buffer
        - 4.8, 5.0, 5.1

   Every part ran to its end at every corner. The lv_mos row holds at all five
   corners, by 3.5 mV at ff_cold, where the kit's READY buffer sets it; the probe
   of the third attempt had put buf_1 at 1.299 V there. The vce row holds except
   at ff_hot, where the integrator pair sets it.

   ``signoff sim signoff/cadlightfront.toml stress`` itself first stopped at its
   15-minute guard at ss_cold and ff_hot: the machine carried a load of 11 to 19
   from other runs, so each ngspice got about half a core, and two parts at a
   time and then the third took 25 to 27 minutes of wall time. Once the load fell
   to about 4, ``STRESS_JOBS=2 signoff sim signoff/cadlightfront.toml stress
   --corner ss_cold`` ran in 9.5 minutes (14.5 CPU minutes) and ``--corner
   ff_hot`` in 8.9 minutes (13.6 CPU minutes), with the figures of the table. A part needs 4.5 to 5.9 CPU minutes at any corner, so on free
   cores the bench takes about 6 minutes with its three parts side by side and
   about 11 with two at a time.

Stress figures against the simulator's tolerance
   The stress parts run at the configuration's reltol of 1e-4, and their
   thin-oxide figure moves with it. The overload part at tt read 1.2452 V at
   1e-4, 1.2405 V at 3e-4 and 1.2360 V at 5e-4, and at ff_cold 1.2965 V at 1e-4
   and 1.2987 V at 5e-5, while vce moved by under 3 mV (ngspice on the decks that
   ``.ci/run`` wrote for 2d6b7f3, with ``option reltol`` set before the
   transient, 2026-12-21). The peak is a kick of the kit's READY buffer a few
   tens of picoseconds long, and a coarser time step clips it. A run at 3e-5
   stopped at 126 ns with a time step too small in the signal TIA's input
   device. From the trend, the settled figure at ff_cold lies near 1.300 V, so
   the lv_mos row's 3.5 mV of margin there is within the simulator's error and
   is not shown. The transient at 1e-3 stopped with a time step too small in the
   overload part at tt, so the stress run cannot be made cheaper that way either.

Transient tolerance of the wake and eye benches
   The clock dominates the cost of every transient that runs the sequencer. While
   the gated clock runs, each 8 ns cycle takes about 90 time points, because the
   pulse's corners cut the step and the clock gate's 1 ns output edges are
   followed at the configuration's reltol of 1e-4. The wake, eye and core eye
   benches now run their transient at a reltol of 5e-4, which takes 1.5 times
   fewer points (25 613 against 37 538 in the wake run at tt, 15 472 against
   23 189 in the eye run). At 1e-3 the wake and eye decks stopped at ff_hot at 249
   ns with a time step too small in the signal TIA's input device, so 5e-4 is
   the loosest setting that ran at every corner. Against ``.ci/run`` on a clean
   clone of 2d6b7f3 at 1e-4, the runs at 5e-4 (``signoff sim
   signoff/cadlightfront.toml wake eye --corner CORNER``, 2026-12-21) gave at
   every corner:

   .. list-table::
      :header-rows: 1

      * - figure
        - largest difference over the five corners
      * - wake_offset
        - 0.0015 mV (0.18829 against 0.18680 mV at ss_cold)
      * - offset_after_ready
        - 0.0015 mV (0.34315 against 0.34161 mV at ss_cold)
      * - wake_time
        - 0.17 ns (863.93 against 863.76 ns at ss_hot)
      * - eye
        - 0.25 mV (1056.8 against 1056.5 mV at tt)
      * - idd at tt
        - 0.0002 mA
      * - bit errors
        - none at either setting
      * - eye on the extracted core at tt
        - 0.3 mV (1057.4 against 1057.1 mV, ``signoff sim signoff/core.toml eye``)

   The stress parts keep 1e-4, because their thin-oxide figure is a short kick
   that a coarser step clips (Stress figures against the simulator's tolerance).

Stress parts after the longer boost interval
   The 95-cycle boost interval (R13) moved READY from about 935 ns to 1016 ns
   after the start of the stress parts, and their event times stayed where they
   were. In ``.ci/run`` on a clean clone of 2d6b7f3 the wake part's 5 ns glitch at
   1.0 us came before READY and restarted the wake-up, so READY never rose in
   that part, and the overload part's darkness at 976 ns came during the hold,
   40 ns before READY (read from the parts' waveforms at tt, ss_hot and
   ff_cold). Both events now come at 1.1 us, the parts run 100 and 125 ns
   longer, and each part stops with an error when READY has not risen by 1.1
   us, so that a later change of the sequence cannot move an event silently.

CI time
   ``.ci/run`` must end within 30 minutes and 160 CPU-minutes on 8 cores. On a
   clean clone of 2d6b7f3 it took 66.7 minutes and 439 CPU-minutes, and on a clean
   clone of 8a86d47, with an empty HOME (2026-12-21), 44.7 minutes and 332
   CPU-minutes. Between the two runs:

   - the wake, eye and core eye transients run at a reltol of 5e-4 (transient
     tolerance, above), and 1e-3 stopped at ff_hot;
   - the offset bench gives a gmin step 200 Newton iterations in place of 400
     (offset bench without the temperature sweep, above), 86 against 130
     CPU-minutes for its 200 runs on a shared machine;
   - the core's configuration runs beside the receiver's in ``make check``, on
     two cores, which shortens the wall time and not the CPU time;
   - the stress parts run 100 and 125 ns longer, for their events after READY.

   The stress parts cannot take a looser tolerance, because their lv_mos figure
   moves with it (stress figures against the simulator's tolerance), and 1e-3
   stopped the overload part at tt. While the gated clock runs, every 8 ns cycle
   costs about 90 time points at 1e-4, and each part holds a whole wake-up.
   Sharing out the CPU time by each bench's summed run times, the stress parts
   take about 120 CPU-minutes, the offset bench about 90, the wake and eye benches
   about 60 and the rest about 60. With eight runs at once on a cache of 8 MB the
   same run costs about 1.5 times the CPU time it takes on a quiet machine (a
   300 ns stress piece at tt took 31 s beside one other run and 46 to 49 s
   beside five copies of itself). The row ``ci-time`` stays open.

   The changes above count as the first attempt at the run time. The second attempt
   (2026-12-21) went after the offset bench's three fresh solves at tt and 125 C.
   The deck solved each sample once at -40 C, wrote that point's node voltages into
   a second deck with every npn13G2 off, as ``warm_start.py`` does for the ac decks,
   and solved there at the corner's temperature. Over the 200 runs (``signoff sim
   signoff/cadlightfront.toml offset --samples 20 --at iavg=5e-6,50e-6 -j 8`` on a
   scratch copy) every offset that solved agreed with the sweep's within 0.08 uV
   (171 runs), and all 40 runs at tt solved, but 28 runs at ss_hot and ff_hot found
   no operating point, and one at ss_cold failed because the cold solve had 100
   iterations a gmin step. Sweeping the second deck from -40 C instead cost as much
   as the old sweep (ss_hot, 5 uA, sample 1: 107 s against 47 s), because its second
   and third points again fell back to fresh solves. Larger steps of the old sweep
   cut that run to 28.5 s (10 C) and 31.8 s (16.5 C), but 10 C steps had failed on
   one sample at tt before. None of this was taken.

   The third attempt looked at the stress parts. On a copy of the tt run deck, 500
   ns of the wake part took 94 s with the clock running and 17 s with CLK held
   still, so the clock's edges cost five times the analog circuit's own time steps.
   Edges of 400 ps and 1 ns in place of 100 ps saved 9 and 10 %, a bridge delay of 1
   ns in place of 10 ps saved nothing, and the trapezoidal method saved 22 % (260 ns
   records). The steps after each clock edge are limited by the truncation error of
   the clock gate's own switching, not by the source's breakpoints. A part that
   carries the restart part's glitches and then the wake part's wake-up and 5 ns
   glitch replaces two parts with one. On a copy of the tt run deck that part ran to
   2.22 us, raised READY at 1735 ns, and gave the two parts' figures exactly (vce
   1.3259 V, lv_mos 1.2452 V) in 659 CPU-seconds beside three other runs. It holds
   2.22 us of the two parts' 2.82 us, so a corner's stress run would fall from 4.5
   to 3.9 us of simulated time, about 15 CPU-minutes over the five corners, while
   its longest part grows from 1.675 to 2.22 us and lengthens CI's longest path. It
   was not taken.

   The run time stays out of reach without dropping part of what the rows hold. At
   the rates measured in these runs, 250 to 300 CPU-seconds for each microsecond of
   clocked transient at a reltol of 1e-4, the stress parts' 22.5 us need 95 to 110
   CPU-minutes. The offset bench's 200 runs need at least 27 (one fresh solve of
   about 8 s each), and the wake and eye transients and the stability, ac and core
   decks took about 110 in the last CI run. That is over 200 CPU-minutes with every
   saving above. The row ``ci-time`` stays open with the best run, 39.7 minutes and
   306 CPU-minutes. With the model bench, the sequencer's benches and flow and the
   Miller-capacitor fault added, ``.ci/run`` on a clean clone of df78096 took 73.4
   minutes and 456 CPU-minutes (2026-12-21), with every earlier figure the same.

Signal on VREF through the pairs it drives
   The differential transimpedance at tt dips to 2.54 kOhm near 19 MHz and rises
   to 2.94 kOhm near 180 MHz (20 uA, ``ac`` bench on a scratch copy of its tt run
   deck with the node voltages written out, 2026-12-21). VDATA alone stays flat
   at 3.0 kOhm, and the dummy TIA's output carries under 10 Ohm there, but VREF
   carries up to 471 Ohm near 21 MHz. Besides its filter, VREF drives one side of
   two differential pairs whose other side is VDATA, the integrator's input pair
   and the limiter's first stage, and their common emitters follow VDATA. Which of
   the two couples the signal in was not measured. The filter's capacitor shunts
   it above about 100 MHz. The reference for bw and f_low is read at 20 MHz, at
   the bottom of this dip. Every row is met with it, and it was not mended.

Real-number model
-----------------

The model in ``model/`` has one module a block on a common step of 20 ps, and
``tools/model_bench.py`` fits its parameters at each corner from the block runs of
``benches/model_blocks.sp`` (ramped power-up with light steps, operating points,
ac runs and dc sweeps, all from the warm start). The entries below were met on
2026-12-21 while it was built. Runs named ``probe`` were scratch copies of the
model bench's decks, simulated with ngspice directly, and are not kept.

Icarus time per step
   The first cut stepped every block at 10 ps through package functions and took
   46 s of Icarus for the 5.2 us wake-up. A real-valued statement costs about a
   microsecond in vvp and a function call several. The blocks now step at 20 ps,
   clip through a macro and take their filter gains as constants, and the
   wake-up takes 6 to 8 s.

Boost loop slower in its steps than in ac
   At tt the ac run gave a boost crossover near 6 MHz, a closed-loop time
   constant of 26 ns, while the offset of the wake-up decayed with about 40 ns.
   A probe that saved the integrator's nodes through a light step showed the
   cause. The 4 kOhm nulling resistor in series with the 9 pF Miller capacitor
   carries the integrator's current, so the gate drive of the injection source
   jumps by Rz times that current and gives it back as the offset settles, a
   doublet near 4.5 MHz with a slow tail. The model's integrator carries the
   resistor, and its current limit, the resistor and an input pole are fitted to
   the boost loop's responses to light steps of 20 uA up and down, on a log
   scale so that the tail weighs as much as the slewing.

Loop faster during the wake-up than in its steps
   At ss_hot the transistors settled 348 ns after EN, and the model fitted to the
   settled loop took 442 ns. The header's opening lifts VBN 66 to 73 mV above its
   final value, and the excess decays with 36 to 49 ns, so every tail runs
   stronger while the loop settles. The bias model now carries that overshoot,
   and the integrator scales its gm and current limit by the square law from
   VBN, with the threshold from a dc sweep of the reference current. The rail's
   ramp is also drawn through its 50 and 90 % points, because the loop starts at
   90 % and a 10 to 90 % ramp put that point 15 ns late on the S-shaped edge at
   ss_hot. Refitted on the records of the probe runs, with the threshold taken
   as 0.55 V before the sweep was added, these brought ss_hot from 21 to 12.5 %
   and tt from 10.6 to 9.2 %. A model that held VO rather than the gate
   drive on the Miller capacitor, so that the rail's last rise adds injection,
   gave the overshoot that the transistors show at tt but 28 % at ss_hot, and
   was not kept.

Railed operating points at 125 C
   The injection's range and the integrator's output limits come from the loop
   railed by light drawn out of IN (-30 uA) and by 250 uA. An operating point at
   -30 uA from the warm start failed at ss_hot after gmin and source stepping.
   Both ends are now reached by dc sweeps from 20 uA, which solve at every
   corner.

Transistor wake-up in the model bench
   The wake deck at tt took 9.3 CPU-minutes beside other runs, most of it in the
   bench clock's edges after READY, which the clock gate no longer passes. The
   model bench's copy stops the bench clock in a low phase at 1.2 us and fails
   when READY has not risen by then. At tt it took 5.5 CPU-minutes, and the
   offset at 5 us was 0.154812 mV in both decks (``signoff sim
   signoff/cadlightfront.toml wake --corner tt`` and a probe of the model
   bench's deck, 2026-12-21).

Eye measurement on long records
   ``tools/eye.py`` took 450 s on one PRBS-15 period of the model, because
   ``np.interp`` copied the strided columns of the record on every call and each
   transition masked the whole record. The model's records are now contiguous
   and each transition's window is found by bisection, which took 4.8 s for the
   same eye with the same figures.

Wake-up at the cold corners
   The row model_wake is missed at ss_cold (45.7 %) and ff_cold (40.2 %), where
   the model settles in 380 and 231 ns and the transistors in 699 and 387 ns
   (``signoff sim signoff/cadlightfront.toml model -j 2``, 2026-12-21). In the
   transistors the offset stays near -100 mV for 60 to 100 ns after the loop
   starts, then swings to +133 to +150 mV before its tail. The block runs'
   power-up at ss_cold shows why. The gate drive of the injection source falls
   from 0.93 to 0.47 V while the offset has already turned negative, comes back
   at about 4 mV/ns, and then jumps by 0.4 V within 20 ns, so the integrator
   winds up while its second stage is held and overshoots when it lets go. The
   model's integrator is clipped only at the limits of the dc sweeps and has no
   such state. Two attempts are recorded: the loop fitted to both light steps
   with the gate drive held on the capacitor gave 46.4 % at ss_cold, and with the
   VBN overshoot, the square-law tails and the rail through its 50 and 90 %
   points 45.7 %. The step fits leave their largest residuals at the cold
   corners (0.46 and 0.49 on the log scale, against 0.13 to 0.44 elsewhere), so
   the light steps may carry the same state, and a windup term fitted from them
   is the next attempt.

Block runs at the cold corners
   The block runs took 1.3 to 2.8 minutes at tt and the hot corners and 6.2 and
   8.3 minutes at ss_cold and ff_cold, most of it in the dc sweeps of the light
   to -30 and 250 uA, which take 51 and 47 points from the warm start. The model
   bench therefore takes 11 to 14 CPU-minutes at the cold corners against the 6
   aimed at.

Miller-capacitor fault
   ``tests/faults/miller_cap_tenth.patch`` draws the integrator's Miller capacitor
   7.7 um long instead of 77 um, a tenth of its value. On the patched netlist the
   ac bench gave f_low of 134.5 to 393.7 kHz against the row's 100 kHz at every
   corner and light level, where the clean netlist gives 18.0 to 67.2 kHz, so the
   row f_low catches it (``signoff sim signoff/cadlightfront.toml ac`` on a patched
   copy, 2026-12-21, 7.2 CPU-minutes). The model bench on the same copy at tt
   printed integ_c_pf = 0.896 against 8.906 and then failed, because the model
   with that capacitor no longer settles within 1 mV by 5 us.
