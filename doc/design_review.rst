Design review
=============

The plan of Iriwake was checked before design work by reading it against the specification and
working concrete cases through it by hand. Each finding below was fixed in the plan before the
circuits were drawn, and each row names the run that now covers it. A second set of cases, also
found by reading, was worked through once the first-cut circuit existed; those rows start with
``case``. A review of the first cut, run against the whole circuit at crossings and under
mismatch, gave the last set of rows, under their own names. Figures are from ``make test`` in CI
on a clean clone of revision 63e1d1d unless another run is named, with the core extracted from
its layout (capacitance only) unless the row says schematic.

.. list-table::
   :header-rows: 1
   :widths: 14 8 30 30 18

   * - Finding
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by, and status
   * - limiter-gain-spread
     - fatal
     - A pair's gain is at most A / (2 n Ut), so with a constant tail the gain moves as R1 / T.
       At ff, 85 C, res low Re(Zpin) fell to about -200 ohm, and at ss, -40 C the kick grew.
     - The tail is the PTAT current of the start-up reference (ten copies of IPTAT), so the
       pair's gain is a resistor ratio.
     - ``neg_res`` and ``no_parasitic`` at every corner, and their mismatch twins. zpin: -627 ohm
       typical, -553 slow, -555 fast (worst of ten samples -570, -478, -512). kick: -99 dB or
       less at every corner and sample. Met.
   * - hold-from-enable
     - fatal
     - With EN held high, the hold started when the bias woke, so the two supply ramps fired
       from different events and differed by 2.4 to 4.3 us.
     - The hold runs only while VDD is above the rising trip and is cleared below the falling
       trip and whenever EN is low.
     - ``ramp_difference``: 0.17 us typical, 0.42 slow, 0.31 fast (1.13 us worst of ten samples,
       at slow). Met. The first cut missed at slow (2.48 us); see cold-ramp below.
   * - reference-zero-state
     - serious
     - A ΔVbe core has a zero-current solution. An operating point there has FIRE low and no
       tail, and zpin reads a positive resistance.
     - A static start-up path in iw_startup. zpin prints nothing unless FIRE is high and the
       tail is above half of ten times IPTAT, and kick prints nothing unless FIRE is high.
     - zpin's check at every corner, ``startup_once``. Met.
   * - disable-runt
     - serious
     - EN falling just after a CLKRAW rise cleared the gate mid-phase and gave a 25 ns CLK
       pulse.
     - The qualifier closes its latch gate only while CLKRAW is low, and the squarer and bias
       run from the delayed enable ENA, which falls 2 to 3 us after EN.
     - ``glitch_free`` on the wake bench (one EN fall inside a CLKRAW high). Met: 121.2 ns
       typical, 115.6 slow, 125.0 fast. ``logic_bench`` drops EN at 16 points of a period and
       within 4 ns of each CLKRAW edge around the model, and ``make sweep-disable-phase`` drops it
       at 16 points of a period on the whole circuit (narrowest phase 119.3 ns typical and
       113.8 ns slow, "Whole-circuit sweeps of the enable"). Met.
   * - powerdown-paths
     - serious
     - R1 and RLS held G at VDD with the limiter off, and nothing pulled XTAL to VSS.
     - A pfet at the RLS top, long nfets pulling G and XTAL to VSS, and IREF opened by a series
       switch.
     - ``pd_current``: 0.75 uA at fast. Met.
   * - disable-ringing
     - serious
     - Dropping the tail in 20 ns stepped XTAL and added up to 200 uA to the resonator current.
     - On EN low the tail ramps down over about 1 us (a small sink discharges its mirror gate),
       and only when ENA falls are G and XTAL pulled down, by long devices, over microseconds.
     - ``peak_current`` up to 5 us after EN falls: 139 uA typical, 95 slow, 170 fast at 30 pF.
       The drive deck prints nothing unless FIRE rose, so the peak is taken with the oscillator
       running. Met.
   * - resonator-current
     - serious
     - The first row counted the motional branch only, and a fast FIRE step into 30 pF drew
       nearly I3.
     - The row takes the current into the whole resonator model, the tail rises in about
       100 ns, and the dominant pole sits at G.
     - ``peak_current`` at 5 and 30 pF: at most 170 uA. Met.
   * - iref-in-powerdown
     - serious
     - Holding IREF at VSS in power-down cost the host 10 uA.
     - EN low opens IREF. Benches feed IREF from a source with its compliance at the bench
       supply, on a source of its own, so the supply figures count the macro's VDD pin only.
     - ``pd_current``. Met.
   * - kick-coupling
     - minor
     - A kick coupled weakly into the pin would let a growing mode pass.
     - The residual is taken against the pin's own step, and the kick deck prints no figure
       unless that step is at least 7 mV (it divides between the 30 pF shunt and the pin's own
       capacitance).
     - ``no_parasitic``: step 9.0 to 9.2 mV at every corner on the first cut's schematic. Met.
   * - replica-offset
     - minor
     - The I3 sink and its replica sat 0.7 V apart in drain voltage, which alone gave about
       21 mV of DREF offset.
     - The replica carries one M3 unit at M3's current density, so its sink sits at the XTAL
       level. Sink and replica are repeated units of one device.
     - ``dref_offset_mv`` printed by wake: under 0.13 mV at every corner (nominal devices); see
       dref-offset for the offset under mismatch.
   * - case 1: trip under mismatch
     - serious
     - The rising trip is centred at 1.54 V with 80 mV to 1.62 V. A few millivolts of offset in
       the ΔVbe loop, multiplied by the reference's gain, can lift it above 1.62 V, and only the
       duty deck ran mismatch.
     - Held. The trip bench with ten fixed-seed samples gave 1.313 to 1.571 V at slow and 1.493
       to 1.611 V at fast on the first cut; see trip-settling for the fix.
     - ``trip_window`` in the project's crossings configuration (schematic): 1.535 to 1.579 V at
       slow and 1.540 to 1.579 V at fast against the project's 1.51 to 1.59 V. Met.
   * - case 2: re-enable during the disable ramps
     - serious
     - EN low for 0.5 us while the reference still reads "supply good" could leave FIRE high or
       skip the hold, and a qualifier that counts after FIRE would reopen CLK at once.
     - Held for the plan. Any EN low clears the hold, FIRE and the edge count (the qualifier
       resets on EN and FIRE). The bias stays on through ENA, so a re-enable starts a full hold
       with the tail already ramped down.
     - iw_startup block bench (seq): one FIRE edge per period and the full hold after a 0.5 us
       gap. ``logic_bench`` gives EN-low gaps from 50 ns to 10 us around the model, and
       ``make sweep-enable-gap`` the same range on the whole circuit: one FIRE edge and a new
       count of 35 edges after every gap. A 50 ns EN low first left the hold uncleared (FIRE came
       back 4 ns after the re-enable), so MP22, which resets the hold, was widened to four
       W=4 units (note "iw_startup: a short EN low does not clear the hold"). With it the
       sweep gives a full hold after 50 ns at typical, slow and fast (FIRE 3.79, 4.09 and
       3.61 us after the re-enable, commit 10a8477, extracted core). Met.
   * - case 3: squarer off while the gate is open
     - serious
     - EN went straight to the squarer and bias, so CLKRAW could drop mid-phase and cut a CLK
       pulse short, or stick high.
     - Held for the plan. The squarer and bias take ENA, which falls 2 to 3 us after EN, and the
       squarer holds CLKRAW low when off.
     - ``glitch_free`` on the wake bench, and the whole-circuit disable-phase sweep over one
       period (16 steps): the last CLK pulse keeps its width within 2.1 ns at typical. Met.
   * - case 4: release on a barely started real crystal
     - serious
     - With a real crystal the envelope grows 2% during the 32 edges, so READY can rise with
       0.1 mV of margin over the squarer's threshold.
     - Held for the plan. The squarer's hysteresis is about 40 mV until READY and about 10 mV
       after (READY is an input of iw_squarer).
     - iw_squarer block bench (hyst): 39.4 mV wide, 11.1 mV narrow at typical. The model's
       real-crystal projection (``make projection``, revision 6ac7e94, 5 and 30 pF, three
       corners): READY comes with the swing at 1.004 to 1.014 times the wide rising threshold,
       which is then 2.71 to 3.78 times the narrow one. Recorded in doc/model.md; the case stands
       as foreseen, and the narrow hysteresis carries the running clock.
   * - case 5: Cc spread against the fixed shunt
     - serious
     - The stability rule was set at slow with high capacitance. With cold, high resistors and
       low MIM capacitance the margin could fall below what 40 dB of decay needs.
     - Checked: Cc is sized so that the kick still decays at that crossing.
     - ``kick_caplow`` in signoff/iw_caplow.toml (ss, 1.62 V, -40 C, res high, cap low,
       schematic): -139 dB, the solver floor. Met with Cc at 5.5 pF; at 4.3 pF it read -43 dB.
   * - dref-offset
     - serious
     - DREF's offset from D's mean was -21 to +19 mV over ten samples at typical, and Re(Zpin)
       read -333 ohm in the worst sample at slow.
     - Runs with mismatch on one group at a time (doc/mismatch_by_group.md) put almost all of it
       on the replica's single sink unit. The 25 sink units, the replica's sink and a local NB
       diode are now long units (W12 L6, 18 times the old area) fed from a local copy of NB.
     - ``neg_res_mismatch``: worst -570, -478, -512 ohm at typical, slow and fast. The offset's
       sigma at typical fell from 13 mV to 2.4 mV (wake bench, ten samples, schematic) and
       2.0 mV with the amplifier extracted. Met.
   * - wake-window
     - serious
     - A wake-up of 17.1 us broke the wake bench's measurement, and one of 16.1 us gave a wrong
       frequency across the power-down.
     - Each enable of the wake bench leaves 25 us for READY (the first 4.5 us more for 16 clock
       periods), and the ramp bench 25.2 us after the supply crosses 1.62 V. A late READY prints
       its window's length, which fails the row, and 16 periods that do not fit before EN falls
       give no frequency.
     - Unit tests of benches/measure.tcl: wake-late-ready, wake-short-window,
       wake-clock-across-power-down, wake-late-second, ramp-late, ramp-short. ``wake_mismatch``:
       at most 19.08 us (slow, a re-enable). Met.
   * - trip-settling
     - serious
     - The rising trip under mismatch spread from 1.313 to 1.611 V, and a supply good reached
       while the reference was starting was latched.
     - The comparator compares the divided supply with the reference's own bandgap node, so the
       tap's PTAT sink (the largest share, 74 mV sigma) is gone, and its decision counts only
       while a detector finds the reference's amplifier balanced. Shares by group are in
       doc/iw_startup-trip-study.md.
     - ``trip_window`` (schematic, ten samples): 1.535 to 1.579 V at slow and 1.540 to 1.579 V
       at fast. Met.
   * - cold-ramp
     - serious
     - ``ramp_difference`` was 2.48 us at slow; the cold reference settled about 1 us late in the
       1 us ramp.
     - A faster reference loop (a zero in series with its compensation), and the trip window's
       floor set at 1.51 V from the budget of 12.3 us/V times (1.62 V minus the trip) plus the
       lateness.
     - ``ramp_difference`` and its mismatch twin: at most 1.13 us. ``ramp_difference_cold``
       (schematic) at ss, tt and ff, 1.62 and 1.98 V, -40 C: 0.74 to 0.96 us. Met.
   * - reference-loop
     - serious
     - The reference's loop once rang for 5 us after enable, and no figure showed its stability
       or its start-up from a slow ramp.
     - refloop splices a Middlebrook probe at the gate of the nfet that sinks the mirror's
       master into a copy of the simulated netlist, found by connections, so it runs on the
       extracted core. refstart runs the whole core and times the reference's own output through
       a spliced ammeter, up to 20 ns before FIRE crosses half the supply (note "refstart: the
       FIRE edge read as a late reference").
     - ``ref_stability``: 64.2, 56.6 and 69.0 deg at typical, slow and fast. ``ref_startup``: at
       most 1.31 us. Met.
   * - mismatch-rows
     - serious
     - Only duty and the trip ran mismatch.
     - The ``_mismatch`` twins of neg_res, no_parasitic, wake_settled, startup_once, glitch_free,
       function and ramp_difference run ten fixed-seed samples at every corner.
     - All seven met at every corner (README).
   * - pd-after-run
     - minor
     - pd started from an operating point with EN low, where a cold emitter's charge after a
       disable cannot show.
     - pd takes its figure 10 to 20 us after EN falls, following a run to READY, and prints
       nothing unless READY rose and ENA fell.
     - ``pd_current``: 0.75 uA at fast. ``pd_after_run_slow`` in the crossings configuration
       (schematic): 0.008 uA. Met.
   * - schematic-source
     - minor
     - The leaf schematics were a grid of unconnected devices typed out by a netlist writer.
     - The five leaves are drawn by hand as schematics and are the source; the writer and its
       netlist sources are gone.
     - At the change, netgen compared each new LVS netlist with the old one ("Circuits match
       uniquely" for all five) and the wire-load capacitor lines were compared as text
       (identical). Done.
   * - model-limit-swing
     - minor
     - The model's swing at D settled 20% above the transistors' (243 against 203 mV at
       typical), so its drive level with a real crystal read high.
     - The ideal-saturation describing function gave way to a tanh pair whose knee comes from a
       block run at the pin's running amplitude (doc/failures, model-limit-swing).
     - ``model_swing`` at every corner (see model-blind below). Met.
   * - async-enable-timing
     - minor
     - EN and FIRE are not related to CLKRAW, so the flow cannot time hold or removal from them,
       and an edge within the clock gate latch's setup window of a CLKRAW rise can leave the
       latch metastable.
     - The SDC times EN and FIRE for setup and recovery only. Their release goes through two
       synchroniser flops, and the gate's enable changes only in the CLKRAW low phase, so an EN
       fall alone can shorten no phase. The metastable case is not covered by any run.
     - ``logic_bench`` drops EN and FIRE within 0.1 to 4 ns of each CLKRAW edge (RTL, no
       metastability in simulation). Open as a hazard that no timing check covers.
   * - flow-corners
     - minor
     - The flow repairs and times ss at 100 C and 1.60 V and ff at -40 C and 1.95 V, the worst
       digital corners, while the analog sign-off's slow and fast are ss at -40 C and ff at 85 C.
       The cold ss and hot ff Liberty files were not timed.
     - The flow script also reads the routed qualifier's slack with the kit's ss -40 C 1.60 V and
       ff 100 C 1.95 V files, and prints it beside the rows' figures.
     - The flow bench in the CI run: setup 72.447 ns and hold 0.657 ns at
       cold ss, the smallest setup slack of the four, and setup 74.175 ns and hold 0.208 ns at
       hot ff (printed, no row). ``flow_setup_slow``
       and ``flow_hold_fast``: 72.763 ns and 0.194 ns. Met.
   * - fire-before-bias
     - serious
     - At slow the pin reached its level 3.88 us after EN and FIRE came 0.41 us later, because G
       can rise only once PG has fallen by the tail pfet's threshold through one minimum nfet.
       In one slow mismatch sample FIRE came first, the kick was lost and the re-enable took
       19.08 us (CI run of revision 63e1d1d).
     - An interlock in iw_startup: a replica follower of one M3 finger gives the level XTAL
       settles to, a comparator flags XTAL within about 40 mV of it, and a latch (armed) starts
       the hold. PG is pulled down by two W4 L4 units, the hold stack's W/L. A design failure on
       the way is in doc/failures (iw_limiter-pg-pulldown-drive).
     - ``settle_margin``, ten samples at every corner: 3.39 to 3.78 us at typical, 3.72 to 4.22 us at slow and 3.24 to 3.57 us at fast (CI run of revision bee2ce0). ``wake_mismatch`` at slow:
       16.13 to 17.28 us over ten samples (16.29 us nominal), against 19.08 us before. Met.
   * - interlock-retrigger
     - serious
     - An interlock that holds the hold in reset while XTAL is below its level is undone by FIRE,
       which drops XTAL by about 0.28 V: FIRE would fire again every hold period and the zpin
       and kick operating points would be lost.
     - The interlock latches when the hold starts and clears only when run falls, on EN low or
       a brown-out. zpin, core_zpin and kick start from the settled state by .nodeset and print
       nothing unless the latch is set and PG is low.
     - ``startup_once`` and its twin (one FIRE edge in every enable period and sample), zpin and
       kick at every corner and sample with no transient operating point in the CI run of
       revision bee2ce0; ``fire_open_slow`` (iw_crossings, schematic): FIRE 3.08 to 4.00 us after the
       supply reaches 1.62 V on the 1 us and 20 us ramps with the resonator removed. Met.
   * - model-blind
     - serious
     - The model copied START_US and HOLD_US from a transistor run and the kick left D at three
       times the squarer's threshold, so its wake-up was the sequence plus the count and could
       not see Re(Zpin), L or the kick. The R1 slip could not move model_agree.
     - Rows that growth and limiting decide, model against transistors: ``model_rise`` (FIRE
       to 90% of the settled swing) and ``model_swing``, each within 15%. The R1 slip is caught
       by ``model_start_caplow``, the model's real-crystal start-up on the schematic core at
       the stability row's corner.
     - CI run of revision bee2ce0, extracted core: ``model_rise`` 6.4%, 6.8% and 1.3%, ``model_swing`` 0.03%, 0.35% and 0.72% (typical, slow, fast); ``model_start_30pf`` 4.33, 5.82 and 4.93 ms, ``model_start_5pf`` 9.67, 14.36 and 8.79 ms; ``model_start_caplow`` 4.16 ms (iw_caplow, schematic core). The fault check caught limiter_r1_width on ``model_start_caplow``. Met.
   * - model-stop
     - serious
     - The model's transistor run stopped once READY passed 0.9 V but read READY at half the
       supply, so at 1.98 V it could stop before the reading level.
     - The model's transistor run no longer stops on READY, and reads every level at half the
       supply. wake, ramp and duty stop at half the supply, the level measure.tcl reads.
     - model, wake, ramp and duty at every corner in CI. Done.
   * - unit-runner
     - serious
     - tests/unit/all.tcl ignored runAllTests' status, so a test file that failed to load still
       ended "154 passed, 0 failed" with exit 0.
     - The runner takes runAllTests' status and fails on a file error.
     - tests/unit/runner.test runs the runner on small folders of its own: a passing file, a
       failing test, a file that stops with an error, and one with no test. Done.
   * - flow-rules
     - serious
     - The flow's max slew and capacitance violations and the slack at cold ss and hot ff were
       printed with no row.
     - Project rows ``flow_design_rules`` (at most 0) and ``flow_setup_slow_cold``,
       ``flow_hold_slow_cold``, ``flow_setup_fast_hot``, ``flow_hold_fast_hot`` (at least 0).
     - CI run of revision bee2ce0: design rules 0; setup 72.447 ns and hold 0.657 ns at cold ss, setup 74.175 ns and hold 0.208 ns at hot ff. Met.
   * - main-command
     - minor
     - CI no longer ran ``make wake``, and on a clean clone with PDK_ROOT unset xschem exited
       with status 10.
     - The Makefile exports PDK_ROOT and PDK, and .ci/run runs ``make wake`` after ``make test``.
     - .ci/run on a clean clone with PDK_ROOT, PDK and HOME unset: revision bee2ce0, exit 0, ``make wake`` took 81 s. Done.
   * - ci-headroom
     - serious
     - CI took 28 min 11 s against a 30-minute aim, and the spec check 199 CPU-minutes.
     - wake ends each enable period from READY, wake, ramp, duty and drive run on KLU with a step
       chosen for each, and the four configurations run side by side. The benchmark note
       gives the cost per bench.
     - .ci/run on a clean clone of revision 5034132: 1221 s on 8 cores (``make test`` 1144 s,
       ``make wake`` 76 s), against 22 minutes. Met. The spec check's own aim of 110
       CPU-minutes is not met: the whole iriwake.toml run, of which the spec check is nearly
       all, took 7596 CPU-seconds (127 minutes) in that run, 7259 (121 minutes) in the run of
       revision bee2ce0 and 6820 (114 minutes) in that of 9b19d74, against 199 CPU-minutes
       before (doc/benchmark.md). Open.
   * - cpu-plan
     - serious
     - The plan's levers for CPU time were measured on the extracted core only; KLU gains little
       on the schematic core.
     - Each lever was measured per bench on the extracted core that the rows simulate, and kept
       only where the figures held (doc/benchmark.md).
     - As ci-headroom.
   * - supply-dip
     - minor
     - The datasheet did not say what a dip below the falling trip does.
     - The datasheet states the falling trip and the brown-out sequence. ``make
       sweep-supply-dip`` runs a 150 mV, 2 us dip at five corners.
     - "Whole-circuit sweeps of the enable", section "Supply dip" (revision fd769ef, extracted):
       from 1.62 V FIRE and READY fall and READY returns 12.9 to 13.9 us after the supply, with
       CLK phases of at least 111.9 ns; from 1.8 and 1.98 V READY holds. Done.
   * - shunt-margin
     - serious
     - With 40 pF at ff, 1.98 V, -40 C and resistors high the kick reads -34.6 dB, and with
       45 pF the pin oscillates without a crystal.
     - Not mended yet: the 40 pF kick row comes with the current cut of the core, which moves
       the margin.
     - Open.
   * - startup-router
     - serious
     - layout/iw_startup.tcl places the start-up control with a row placer and a channel router.
     - Not mended yet: the start-up control is redrawn by hand with the core's new floorplan.
       This work only extended its rows for the interlock.
     - Open.
   * - cc-over-pair
     - serious
     - Cc's MIM covers the limiter pair unevenly.
     - Not mended yet: the redraw moves Cc off the pair.
     - Open.
   * - vss-drop
     - serious
     - NB crosses the core as a voltage along a 2 um VSS rail, about 9.5 mV of drop, which the
       capacitance-only extraction cannot see.
     - Not mended yet: the redraw sends the bias as a current or mirrors it beside its load, and
       a note computes every mirror's drop.
     - Open.
   * - core-area
     - minor
     - The core is 659 x 240 um against the plan's 250 x 200 um.
     - Not mended yet: the redraw's floorplan.
     - Open.
   * - matching-claims
     - serious
     - The datasheet's matching text claims an interleaving and guard rings that are not drawn.
     - Not mended yet: the redraw draws them, and the datasheet follows the drawing.
     - Open.
   * - xtal-routing
     - minor
     - XTAL runs 596 um on metal3 to the core's edge beside DREF.
     - Not mended yet: the redraw puts XTAL, D and DREF at the amplifier's edge.
     - Open.
   * - current-budget
     - minor
     - The running current is 428.5 uA at typical (CI run of revision bee2ce0) against the 300 uA
       stretch row.
     - Not mended yet: the current cut comes with the redraw.
     - ``run_current_low`` (stretch): unmet. Open.
   * - duty-slow
     - minor
     - At slow CLKRAW rose 11.8 ns later than it fell, and duty read 41.2% in one sample.
     - ROUT holds the squarer's OUT linear; larger loads and pair.
     - ``duty_corners``: 48.3 to 51.6% at slow (CI, revision f31e214). Met.
