Design review
=============

The plan of Iriwake was checked before design work by reading it against the specification and
working concrete cases through it by hand. Each finding below was fixed in the plan before the
circuits were drawn, and each row names the run that now covers it. A second set of cases, also
found by reading, was worked through once the first-cut circuit existed; those rows start with
``case``. Figures are from the schematic (no layout exists yet), from ``make test`` unless a block
bench is named.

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
     - ``neg_res`` and ``no_parasitic`` at every corner. zpin: -530 ohm typical, -427 slow,
       -497 fast. kick: residual under the solver floor at every corner. Met.
   * - hold-from-enable
     - fatal
     - With EN held high, the hold started when the bias woke, so the two supply ramps fired
       from different events and differed by 2.4 to 4.3 us.
     - The hold runs only while VDD is above the rising trip and is cleared below the falling
       trip and whenever EN is low.
     - ``ramp_difference``: 1.28 us typical, 1.02 fast, 2.48 slow. Not met at slow, listed as
       open. The first cut also missed at typical (3.17 us) because the bias choked below
       1.5 V and the monitor tripped at 1.38 V; that was fixed in iw_bias.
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
     - ``glitch_free`` on the wake bench (one EN fall inside a CLKRAW high). Met: 119.6 ns
       typical, 115.6 slow, 124.8 fast. The qualifier's block bench swept the EN fall over a
       whole period in 16 steps at typical (narrowest phase 124.8 ns).
   * - powerdown-paths
     - serious
     - R1 and RLS held G at VDD with the limiter off, and nothing pulled XTAL to VSS.
     - A pfet at the RLS top, long nfets pulling G and XTAL to VSS, and IREF opened by a series
       switch.
     - ``pd_current``: 0.71 uA at fast. Met.
   * - disable-ringing
     - serious
     - Dropping the tail in 20 ns stepped XTAL and added up to 200 uA to the resonator current.
     - On EN low the tail ramps down over about 1 us (a small sink discharges its mirror gate),
       and only when ENA falls are G and XTAL pulled down, by long devices, over microseconds.
     - ``peak_current`` up to 5 us after EN falls: 146 uA typical, 172 slow, 157 fast at
       30 pF. Met.
   * - resonator-current
     - serious
     - The first row counted the motional branch only, and a fast FIRE step into 30 pF drew
       nearly I3.
     - The row takes the current into the whole resonator model, the tail rises in about
       100 ns, and the dominant pole sits at G.
     - ``peak_current`` at 5 and 30 pF: at most 172 uA. Met.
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
     - ``no_parasitic``: step 9.0 to 9.2 mV at every corner on the schematic. Met.
   * - replica-offset
     - minor
     - The I3 sink and its replica sat 0.7 V apart in drain voltage, which alone gave about
       21 mV of DREF offset.
     - The replica carries one M3 unit at M3's current density, so its sink sits at the XTAL
       level. Sink and replica are repeated units of one device.
     - ``dref_offset_mv`` printed by wake: under 0.13 mV at every corner (nominal devices).
   * - case 1: trip under mismatch
     - serious
     - The rising trip is centred at 1.54 V with 80 mV to 1.62 V. A few millivolts of offset in
       the ΔVbe loop, multiplied by the reference's gain, can lift it above 1.62 V, and only the
       duty deck ran mismatch.
     - Held. The trip bench with ten fixed-seed samples gave 1.313 to 1.571 V at slow and 1.493
       to 1.611 V at fast, outside 1.47 to 1.59 V. Sizing the ΔVbe loop and comparator for it
       is open.
     - ``trip_window`` in the project's crossings configuration. Not met, listed as open.
   * - case 2: re-enable during the disable ramps
     - serious
     - EN low for 0.5 us while the reference still reads "supply good" could leave FIRE high or
       skip the hold, and a qualifier that counts after FIRE would reopen CLK at once.
     - Held for the plan. Any EN low clears the hold, FIRE and the edge count (the qualifier
       resets on EN and FIRE). The bias stays on through ENA, so a re-enable starts a full hold
       with the tail already ramped down.
     - iw_startup block bench (seq): one FIRE edge per period and the full hold after a 0.5 us
       gap. The sweep of the EN-low time from 50 ns to 10 us is not built yet and is listed.
   * - case 3: squarer off while the gate is open
     - serious
     - EN went straight to the squarer and bias, so CLKRAW could drop mid-phase and cut a CLK
       pulse short, or stick high.
     - Held for the plan. The squarer and bias take ENA, which falls 2 to 3 us after EN, and the
       squarer holds CLKRAW low when off.
     - ``glitch_free`` on the wake bench, and the qualifier block bench's EN-fall sweep over one
       period (16 steps). A whole-circuit sweep of the EN fall is not built yet and is listed.
   * - case 4: release on a barely started real crystal
     - serious
     - With a real crystal the envelope grows 2% during the 32 edges, so READY can rise with
       0.1 mV of margin over the squarer's threshold.
     - Held for the plan. The squarer's hysteresis is about 40 mV until READY and about 10 mV
       after (READY is an input of iw_squarer).
     - iw_squarer block bench (hyst): 39.4 mV wide, 11.1 mV narrow at typical. The amplitude at
       release in the model's real-crystal run is not built yet (no model) and is listed.
   * - case 5: Cc spread against the fixed shunt
     - serious
     - The stability rule was set at slow with high capacitance. With cold, high resistors and
       low MIM capacitance the margin could fall below what 40 dB of decay needs.
     - Checked: Cc is sized so that the kick still decays at that crossing.
     - ``kick_caplow`` in the project's crossings configuration (ss, 1.62 V, -40 C, res high,
       cap low).
