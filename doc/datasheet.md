# Iriwake datasheet

Iriwake is a 4 MHz single-pin crystal oscillator hard macro for SKY130 (sky130A). The crystal
connects between XTAL and VSS, and the macro gives the pin a negative resistance of at least
300 ohm with 30 pF of shunt at every corner, so that it starts and holds the crystal. It wakes from
power-down to a released clock in under 25 us and draws under 2 uA while asleep. CLK stays low
until the oscillation is established and then starts without a short phase, and READY marks the
release. Its use is as the housekeeping clock of a controller that sleeps between bursts.

The core (amplifier, limiter, start-up control and bias) is drawn in Magic, and the figures below
are taken on its extracted layout (capacitance only) with the squarer as schematic and the
qualifier as RTL, unless a row says otherwise.

## Pins

| Pin | Direction | Level | Notes |
|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | one supply for the core, the squarer and the qualifier |
| VSS | supply | 0 V | crystal return |
| XTAL | analog | 0.63 V DC when fired (0.52 V at slow, 0.76 V at fast) | crystal to VSS with 5 to 30 pF of shunt; pulled to VSS in power-down |
| EN | input | CMOS, VDD levels | asserted high; low is power-down; hold low for at least 50 ns, so that the re-enable runs a full hold |
| IREF | input | 10 uA sourced into the pin | opened in power-down, so the host's source sits at its compliance |
| CLK | output | CMOS, VDD levels, from a kit buffer (buf_2) | low until released; about 3.9 MHz on the bench resonator |
| READY | output | CMOS, VDD levels, from a kit buffer (buf_2) | asserted with the first released CLK edge |

The XTAL levels are the operating points of the Re(Zpin) curves below (extracted). The benches
drive EN through 1 kohm with 1 ns edges and load CLK and READY with a kit inverter (inv_1) and
0.1 pF each. IREF comes from a source with its compliance at the supply, so the supply figures
count the macro's VDD pin only.

## How it works

M3 is a source follower from G to XTAL, so the crystal current returns through M3 into R2 at the
drain D. The limiter compares D with DREF, a replica of D's quiescent level, and drives G in the
inverting sense. With gms the conductance at M3's source and a_lim the limiter's small-signal
gain, the pin impedance is

    Zin = (1 - G(s)) / gms,   G0 = gm3 R2 a_lim

so the pin is negative once G0 exceeds one. Once the limiter's pair switches fully, G carries a
square wave of amplitude R1 I2 / 2 (about 50 mV), which sets the crystal amplitude.

A differential pair in weak inversion cannot have more gain than its output swing over 2 n Ut,
so with a constant tail the gain would move as R1 / T. The tail I2 is therefore ten copies of
IPTAT, the ΔVbe / Rp current of the start-up control's reference, and the pair's gain becomes a
ratio of res_high_po resistors.

The dominant pole sits at G. Its capacitor Cc draws its current through RLS as well as R1, so the
pole is at 1 / ((R1 + RLS) Cc). Both resistors are res_high_po, so the pole tracks |Rn0| over
the resistor corners and the pin stays stable with 30 pF and no crystal.

| Block | Ports | Content | Design current, typical |
|---|---|---|---|
| iw_bias | VDD VSS IREF EN NB PB | nfet diode behind a transmission-gate switch, nfet and pfet lines; EN is ENA | 20 uA with IREF |
| iw_amp | VDD VSS XTAL G D DREF NB EN | M3 as 25 units, R2 as five parallel 9 kohm units, I3 sink of 25 long units (W12 L6) fed from a local copy of NB, a one-unit replica into 25 R2 for DREF | 280 uA |
| iw_limiter | VDD VSS D DREF G FIRE IPTAT EN NB | weak-inversion pair (W/L 600, two halves each in a common centroid), R1 near 1 kohm and its twin, RLS, Cc of 5.5 pF, tail of ten IPTAT units steered by FIRE | 100 uA at 27 C |
| iw_startup | VDD VSS EN NB FIRE IPTAT ENA XTAL | 1:8 pnp ΔVbe reference with a static start-up path; a comparator of the divided supply against the reference's bandgap node, qualified by the reference's balance (rising trip 1.51 to 1.59 V); interlock (a replica of XTAL's level before FIRE, a comparator and a latch); 3 us hold, FIRE driver, enable delay | 20 uA plus IPTAT |
| iw_squarer | VDD VSS D DREF EN NB READY CLKRAW | nfet-input comparator; a resistor holds its single-ended second stage within about 0.4 V of the mirror's level, so that it falls as fast as it rises; hysteresis about 40 mV until READY and 10 mV after; CLKRAW low when off | 22 uA |
| iw_qualifier | CLKRAW EN FIRE CLK READY | SystemVerilog; counts 32 CLKRAW edges after FIRE, then opens the kit's clock-gating cell (dlclkp_1) | kit cells only |

The currents are design values. The measured total is 432.6 uA at typical (see Performance).

## Enable and disable

ENA is a delayed enable from iw_startup. It rises with EN and falls 2.65 us after EN falls
(typical), so the bias, the squarer and the limiter stay on while the tail ramps down and the
qualifier closes its gate.

| Step | Enable (EN rises, supply settled) | Disable (EN falls) |
|---|---|---|
| 1 | ENA rises at once; the bias and the reference start; PG falls at about 0.4 V/us, the limiter's RLS switch turns on and G and XTAL rise to their DC level | FIRE falls within 4 ns; the qualifier closes the gate at the next CLKRAW low and drops READY with CLK |
| 2 | once VDD is above the rising trip and XTAL has reached a replica of its level, the interlock latches and the 3 us hold runs; EN low or the falling trip clears both, and FIRE's own drop of XTAL does not | the tail current ramps down over about 1 us |
| 3 | FIRE steers I2 into the pair; G falls by RLS I2 + A and kicks the crystal | ENA falls; G and XTAL are pulled to VSS by long devices, then every branch is off |
| 4 | the envelope grows and the squarer starts toggling | |
| 5 | the qualifier counts 35 CLKRAW edges (2 to release its reset, then 32) and releases CLK with READY | |

At the typical corner FIRE rises 5.59 us after EN and READY 14.77 us after EN (`make wake` in
the CI run of revision f31e214, extracted core). The figures that follow come from the
enable-gap and disable-phase sweeps at the typical and slow corners, on the extracted core with
the circuits of revision 3647d9b, except those of the 50 ns EN low, which come from commit
10a8477 and include the fast corner. All are recorded in "Whole-circuit sweeps of the enable".
Those sweeps were not run again after the interlock was added, which moved FIRE about 0.8 us
later at typical, so their times after an enable are that much shorter than today's.

Because the gate closes only while CLKRAW is low, READY falls 1.1 to 120 ns after EN (0 to 0.47
of a clock period, depending on the clock phase), and the last CLK pulse keeps its width to
within 2.1 ns. A re-enable waits for a new FIRE and a new count of 35 edges. At typical it takes
12.6 to 12.7 us after an EN low of 0.2 to 1 us, while ENA is still high, and 13.4 us after 3 or
10 us, when the bias and reference start again (slow: 12.5 to 14.8 us). Any EN low of 50 ns or
more clears the hold. After 50 ns FIRE returns 3.79 us after the re-enable at typical (4.09 us
at slow, 3.61 us at fast), a full hold, and READY follows 12.7 us after it (13.1 us at slow,
12.5 us at fast).

### Supply dips

The start-up control reads the supply as good above its rising trip and as low again below its
falling trip. In the model bench's trip runs of the CI run of revision f31e214 (extracted core)
the rising trip is 1.571, 1.566 and 1.571 V and the falling trip 1.466, 1.461 and 1.466 V (typical, slow, fast). A dip
below the falling trip is a brown-out: the control clears the hold, the interlock's latch and
FIRE, the qualifier drops READY at the next CLKRAW low, and once the supply is back above the
rising trip the enable sequence runs again with a full hold and a full count. CLK keeps every
phase whole through it.

A 150 mV dip for 2 us from 1.62 V does this. At slow, at ss 85 C and at ff 85 C READY falls
and returns 12.9 to 13.9 us after the supply is back, with no CLK phase under 111.9 ns. From
1.8 V and 1.98 V the same dip stays above the falling trip and READY holds. These figures are
from `make sweep-supply-dip` on revision fd769ef (extracted core, nominal devices), recorded in
"Whole-circuit sweeps of the enable".

![XTAL, D, CLK and READY from enable at the typical corner](wake_typical.png)

The plot is made by `make wake` (wake bench, typical corner, nominal devices, extracted core, run
in CI on revision f31e214) with doc/plot_wake.tcl. EN rises at 1 us. XTAL rises to about 0.94 V
some 1.6 us later, FIRE at 6.59 us kicks it down to its running level of 0.63 V, and READY rises
at 15.77 us. The bench ends each enable period from READY, so EN falls 4.93 us after it, at
20.70 us and 49 ns into a CLK high phase, and rises again at 25.70 us. After the disable XTAL
drifts up as the tail ramps down and is then pulled to VSS. The re-enable gives FIRE at 31.29 us
and READY at 40.47 us, 14.77 us after EN, and the run ends 1 us later.

## Performance

Every figure in this table comes from `signoff run`, as `make test` ran it in CI on a clean clone
of revision f31e214 (8 cores), on all four configurations in signoff/, which all ended SIGNOFF
PASS. The limits are the specification's, and the rows marked (project) are the project's own.
Min and Max are the extremes of that run's figures over the three corners (typical: tt, 1.8 V,
27 C; slow: ss, 1.62 V, -40 C, resistors and capacitors high; fast: ff, 1.98 V, 85 C, low). A
mismatch row runs ten fixed-seed samples at each corner, and its figures are the worst sample at
each corner. Typ is the typical corner.

| Row | Condition | Limit | Min | Typ | Max | Netlist |
|---|---|---|---|---|---|---|
| neg_res | Re(Zpin) at 4 MHz, 30 pF, small-signal | at most -300 ohm | -627 | -627 | -548 | extracted |
| neg_res_mismatch | the same, ten samples | at most -300 ohm | -535 | -535 | -427 | extracted |
| no_parasitic | kick residual 1 to 2 us after a 10 mV step, no resonator, 30 pF | at most -40 dB | -139 | -85 | -85 | extracted |
| no_parasitic_mismatch | the same, ten samples | at most -40 dB | -139 | -81 | -81 | extracted |
| ref_stability | phase margin of the reference loop | at least 45 deg | 55.9 | 63.6 | 68.5 | extracted |
| ref_startup | reference start-up, worst of 1 us and 100 us ramps and an enable | at most 2 us | 1.22 | 1.22 | 1.34 | extracted |
| wake_settled | EN to READY, first enable and re-enable, 100 ohm, 30 pF | at most 25 us | 13.85 | 14.77 | 16.29 | extracted |
| wake_mismatch | the same, ten samples | at most 25 us | 14.20 | 15.16 | 17.28 | extracted |
| wake_ramp_1us | supply at 1.62 V to READY, 1 us ramp | at most 25 us | 12.76 | 13.21 | 13.93 | extracted |
| wake_ramp_20us | supply at 1.62 V to READY, 20 us ramp | at most 25 us | 12.86 | 13.06 | 13.80 | extracted |
| ramp_difference | between the two ramps | at most 2 us | 0.10 | 0.15 | 0.15 | extracted |
| ramp_difference_mismatch | the same, ten samples | at most 2 us | 0.62 | 0.62 | 1.84 | extracted |
| startup_once | FIRE edges in each enable period | exactly 1 | 1 | 1 | 1 | extracted |
| startup_once_mismatch | the same, ten samples | exactly 1 | 1 | 1 | 1 | extracted |
| peak_current | resonator current, 50 ohm, 5 and 30 pF, enable to 5 us after disable | at most 250 uA | 145 | 145 | 179 | extracted |
| run_current | supply current with CLK running and loaded, typical only | at most 500 uA |  | 433 |  | extracted |
| pd_current | supply current with EN low, fast corner only | at most 2 uA |  |  | 0.63 | extracted |
| function_typical | CLK frequency over 16 periods, typical only | 3.7 to 4.1 MHz |  | 3.890 |  | extracted |
| function | the same at every corner | 3.7 to 4.1 MHz | 3.874 | 3.890 | 3.908 | extracted |
| function_mismatch | the same, ten samples (both ends) | 3.7 to 4.1 MHz | 3.872 | 3.888 to 3.894 | 3.911 | extracted |
| glitch_free | narrowest CLK phase from enable to the end of the run | at least 50 ns | 125.7 | 126.6 | 126.6 | extracted |
| glitch_free_mismatch | the same, ten samples | at least 50 ns | 120.6 | 123.0 | 123.1 | extracted |
| model_agree | the model's wake-up error against the transistors, 30 pF | at most 15% | 0.5 | 0.5 | 1.3 | model against extracted core |
| logic_bench | failed checks of the qualifier's testbench around the model | 0 |  | 0 |  | RTL, Icarus |
| logic_reset | unknown outputs after reset, Icarus | 0 |  | 0 |  | RTL, Icarus |
| flow_violations | routing, DRC and antenna violations of the qualifier | 0 |  | 0 |  | routed |
| flow_setup_slow | worst setup slack, ss 100 C 1.60 V, 5% derate | at least 0 ns |  |  | 72.763 | routed |
| flow_hold_slow | worst hold slack, ss 100 C 1.60 V, 5% derate | at least 0 ns |  |  | 0.646 | routed |
| flow_setup_fast | worst setup slack, ff -40 C 1.95 V, 5% derate | at least 0 ns |  |  | 74.136 | routed |
| flow_hold_fast | worst hold slack, ff -40 C 1.95 V, 5% derate | at least 0 ns |  |  | 0.194 | routed |
| duty (stretch) | CLK duty cycle, ten samples at typical (both ends) | 45 to 55% | 49.4 |  | 51.5 | extracted |
| duty_corners (stretch, project) | the same, ten samples at slow and at fast (both ends) | 45 to 55% | 48.3 |  | 51.7 | extracted |
| run_current_low (stretch) | supply current, typical only | at most 300 uA |  | 433 (unmet) |  | extracted |
| settle_margin (project) | XTAL settled to FIRE, first enable, ten samples | at least 1 us | 3.24 | 3.39 | 3.72 | extracted |
| model_rise (project) | the model's error on FIRE to 90% of the settled D - DREF swing | at most 15% | 0.3 | 5.7 | 7.2 | model against extracted core |
| model_swing (project) | the model's error on the settled D - DREF swing | at most 15% | 0.52 | 0.52 | 1.17 | model against extracted core |
| model_start_30pf (project) | real crystal, EN to READY, 30 pF, in ms | at most 10 ms | 4.38 | 4.38 | 5.81 | model from extracted core |
| model_start_5pf (project) | real crystal, EN to READY, 5 pF, in ms | at most 20 ms | 8.82 | 9.42 | 14.59 | model from extracted core |
| flow_design_rules (project) | max slew and capacitance violations over four libraries | 0 |  | 0 |  | routed |
| flow_setup_slow_cold (project) | worst setup slack, ss -40 C 1.60 V | at least 0 ns |  |  | 72.447 | routed |
| flow_hold_slow_cold (project) | worst hold slack, ss -40 C 1.60 V | at least 0 ns |  |  | 0.657 | routed |
| flow_setup_fast_hot (project) | worst setup slack, ff 100 C 1.95 V | at least 0 ns |  |  | 74.175 | routed |
| flow_hold_fast_hot (project) | worst hold slack, ff 100 C 1.95 V | at least 0 ns |  |  | 0.208 | routed |
| core_neg_res (project) | Re(Zpin) of the core alone, on the core configuration's own extraction | at most -300 ohm | -630 | -630 | -557 | extracted |
| trip_window (project) | rising supply trip, ten samples at slow and fast (both ends) | 1.51 to 1.59 V | 1.535 |  | 1.579 | schematic |
| ramp_difference_cold (project) | ramp difference at -40 C: tt 1.62 and 1.98 V, ss 1.98 V, ff 1.62 and 1.98 V | at most 2 us | 0.45 |  | 0.84 | schematic |
| pd_after_run_slow (project) | power-down current after a run to READY, slow only | at most 2 uA |  |  | 0.009 | schematic |
| fire_open_slow (project) | supply at 1.62 V to FIRE, no resonator, 1 us and 20 us ramps, slow | at most 10 us | 3.08 |  | 4.00 | schematic |
| kick_caplow (project) | kick residual at ss, -40 C, resistors high, MIM low | at most -40 dB |  |  | -139 | schematic |
| neg_res_caplow (project) | Re(Zpin) at the same corner | at most -300 ohm |  |  | -675 | schematic |
| model_start_caplow (project) | real crystal, 30 pF, at the same corner, in ms | at most 10 ms |  |  | 4.08 | model from schematic core |

A kick residual of -139 dB is the floor that the kick deck puts under a residual below 1 nV. CLK
runs below 4 MHz because the Q 50 bench resonator is pulled much further by the pin's reactance
than a real crystal would be. In CI the core configuration (signoff/iw_core.toml) also found no
DRC error and an LVS match on the drawn core, and the planted faults were each caught.

The slowest wake-up is at the slow corner, where the tail switch takes longest to turn on and the
interlock waits for it. The interlock starts the hold only once XTAL has reached its level, so
FIRE always kicks a settled pin, and the margin between the two stays above 3.2 us in every
sample. A host that enables the macro cold at the low supply should still allow for the full
25 us.

## Pin impedance against frequency

![Re(Zpin) and Im(Zpin) from 1 to 10 MHz with 30 pF at the three corners](zpin_corners.png)

Made by `make doc/zpin_corners.png` (benches/sweeps/zpin_curve.sp, then doc/plot_zpin.tcl) on
revision 6988965, on the extracted core at each corner with nominal devices, 30 pF and no resonator, small-signal at
the fired operating point. At 4 MHz the curves read -627 ohm typical, -553 ohm slow and -555 ohm
fast, as neg_res does. From 1 to 5 MHz Re(Zpin) stays between -462 and -627 ohm at every
corner. Above that the dominant pole at G takes the pin's negative resistance away: Re(Zpin)
crosses -300 ohm at 6.0 MHz at slow, 7.5 MHz at typical and 8.7 MHz at fast, and turns positive
at 7.2, 8.3 and 9.4 MHz. Im(Zpin) is inductive over the whole range.

## Real-number model

model/iw_xo.sv is a real-number model of the core and the squarer with a crystal on XTAL. The
envelope of the motional current grows as dI/dt = -(Re Zpin(I) + Rs) I / 2 L_eff from the kick
that FIRE leaves, and the limiter's describing function takes the negative resistance away as
the swing at G reaches the limit amplitude. The enable sequence, the squarer's two hysteresis
widths and the 35-edge count of the qualifier (its RTL, run beside the model) complete it. The
model bench takes every parameter from block runs at its corner on the extracted core, so the
model follows the circuit. doc/model.md gives the equations and their sources.

![D - DREF amplitude, model against transistors, typical](model_envelope.png)

With the bench resonator the model's wake-up agrees with the transistors' within model_agree's
figures in the table above. The plot is made by doc/plot_model.tcl from the model bench at the
typical corner, in the `make projection` run on revision 4f79d56, before the model's limiter
was reworked. The model's settled swing at D and its growth from FIRE are now rows of their own
(model_swing and model_rise), and doc/model.md gives their figures at each corner.

With a real crystal (199 mH, 7.96 fF, 100 ohm, Q about 50,000) the model projects the start-up
below. The figures are from `make projection` on revision 4f79d56 (model, with parameters from
the extracted core), and the 30 pF figures are printed by the model bench in every CI run.

| Figure | 5 pF, min to max over the corners | 30 pF, min to max over the corners |
|---|---|---|
| Re Zpin at the crystal's frequency | -300 (slow) to -372 ohm (fast) | -553 (slow) to -627 ohm (typical) |
| start-up, EN to READY | 8.8 (fast) to 14.3 ms (slow) | 4.4 (typical) to 5.8 ms (slow) |
| swing at READY over the wide rising threshold | 1.004 to 1.009 | 1.010 to 1.013 |
| swing at READY over the narrow rising threshold | 2.71 to 3.82 | 2.72 to 3.83 |
| drive level once settled | 0.21 to 0.89 uW | 0.22 to 0.89 uW |

![The model's D - DREF envelope with the real crystal at three corners, 5 and 30 pF](real_crystal.png)

The plot is made by `make projection` (doc/plot_real_crystal.tcl). With a real crystal READY comes
while the swing is barely above the wide threshold, since the count of 35 edges takes about 9 us
of an envelope that grows with a time constant near 0.76 ms at typical. The narrow hysteresis that READY
selects then leaves a margin of at least 2.7. The swing goes on growing after READY and reaches
95% of its value at the end of the run (5 ms after READY) 3.2 to 4.6 ms after READY, so a host
that needs a settled amplitude must wait that much longer. The drive level is an upper bound,
because of the model's high limited swing.

## Layout

The core is drawn by one Magic script a cell (layout/), and layout/iw_core.tcl places the four
cells in a row and wires them over a channel of metal3 tracks above them, with the core's ports
on those tracks at its left edge. The core measures about 663 x 253 um, and the start-up control
(225 x 212 um) sets its height. A redraw to a compact floorplan is still to come (design review,
core-area and startup-router).

![The drawn core: bias, start-up control, limiter and amplifier, left to right](iw_core_layout.png)

The plot is made by `make doc/iw_core_layout.png` with doc/plot_layout.py (KLayout), from the layout of revision 5034132.

Matching: the limiter pair is a common centroid of two halves each with dummies, R1 and its twin
sit side by side in one array (not interleaved), the tail units sit in one row around the IPTAT diode, the I3 sink
units and the replica's sink share one row with the replica at its centroid, R2 and the replica
resistor are interleaved units of one res_high_po array, the 1:8 pnp pair is a 3 x 3 centroid and
the reference's mirror units are interdigitated in one row.

Magic's extraction counts the metal4-over-metal3 overlap inside each MIM array on top of the MIM
device itself, about 4.4% of its capacitance. We read that as an artefact of the extraction: it
makes the extracted Re(Zpin) slightly pessimistic and the extracted kick slightly optimistic.

## Open items

signoff/pending lists every open item with its reason, and it holds one, spec-check-cpu: the
sign-off's spec check costs more CPU time than it aims at (doc/benchmark.md). The 300 uA
running-current stretch row is not met (432.6 uA in the CI run of revision f31e214), and the
stretch rows gate nothing. The duty stretch row is met at every corner under mismatch, 48.3 to
51.7% over ten samples at each corner in that run. The design review's layout findings
(startup-router, cc-over-pair, vss-drop, core-area, matching-claims, xtal-routing), the current
budget and the 40 pF shunt margin are open there.
