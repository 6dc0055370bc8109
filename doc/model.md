# Real-number model

model/iw_xo.sv models the core and the squarer with a crystal on XTAL, so that start-up with a
real crystal, which takes milliseconds, can be projected without a transistor run. The qualifier
is not modelled: the model's testbench (benches/model/model_tb.sv) runs the qualifier's RTL on
the model's CLKRAW, FIRE and EN.

## Equations

| Part | Model | Parameter and where it comes from |
|---|---|---|
| Reference and bias | alive START after EN rises on a supply above 1.2 V | START: EN to supply good, sequence run |
| Supply trip | Schmitt comparator on VDD, read as low until the reference is alive | TRIP_RISE, TRIP_FALL: slow supply sweep, trip run |
| Hold and FIRE | FIRE rises HOLD after supply good and falls with it | HOLD: supply good to FIRE, sequence run |
| Kick | KICK_US after FIRE the pin steps to its running level. The step adds KICK to the motional current and turns the negative resistance on | KICK_US: FIRE to the midpoint of XTAL's step, with the shunt and no crystal, sequence run. KICK, real crystal: abs(sum of dV exp(-j w t)) / (w L_eff) over that step. KICK, bench resonator: its own motional current in a run of the core with the resonator (ring run), over the period that starts half a period after the step's midpoint, taken back to the midpoint at the small-signal growth rate |
| Growth | dI/dt = -(Re Zpin(I) + Rs) I / 2 L_eff | Re Zpin, L_eff, f: pin AC run, at the frequency where the loop reactance w L - 1/(w C) + Im Zpin crosses zero; L_eff is half the slope of that reactance in w |
| Limiting | Re Zpin(I) = Re Zpin - Re_limiter (1 - N(D_per_A I / knee)) | N is the describing function of the limiter pair taken as G = limit tanh(vin / knee), tabulated once in the model. Re_limiter is the part of Re Zpin that comes through G, and D_per_A the swing of D - DREF per pin ampere, both from the pin AC run. knee: from the running amplitude of the swing run (below) |
| Squarer | CLKRAW from D - DREF = D_per_A I sin(w t), with the wide thresholds until READY and the narrow ones after | thresholds: two squarers on a slow triangle, READY low and high, sequence run |
| Disable | EN low drops FIRE and the negative resistance at once; ENA holds the squarer for 2.5 us | fixed |

The swing run drives the pin of the core (30 pF shunt, FIRE high) with a sine current at the
bench resonator's oscillation frequency, its amplitude rising slowly from half to one and a half
times the running current that the limiter run's own knee predicts. In each period the real part
of the pin's fundamental impedance is read, and where it rises through -Rs the fundamental of
D - DREF is the running amplitude. The knee is then set so that N(running / knee) = 1 - (Re Zpin +
Rs) / Re_limiter, which puts the model's running point exactly there. The limiter run's knee
(limit amplitude at G over the pair's small-signal gain, from a slow ramp at D) is printed beside
it as limiter_knee_mv. It came out 2 to 12% larger, since the limiter run sees a slow ramp on D
alone, while the swing run has the whole pin at frequency and at full swing. With `-projection` (below) the limiter run's knee is used, since READY comes
there long before any limiting.

The bench `model` (benches/model/model.tcl, a command bench in signoff/iriwake.toml) makes the
block runs on the netlist that signoff simulates at its corner, runs the model in Icarus, runs
the whole circuit's wake-up once more in ngspice (benches/model/wake.sp), and prints every figure
below with every parameter beside it. The agreement is taken with the bench resonator (199 uH,
7.96 pF, 100 ohm) and 30 pF, and the real-crystal projection at 5 and 30 pF.

## Rows

| Row | Figure | Limit | Configuration |
|---|---|---|---|
| model_agree | err_pct, wake-up EN to READY, model against transistors | at most 15% | the specification's, every corner |
| model_rise | rise_err_pct, FIRE to 90% of the settled swing, model against transistors | at most 15% | iriwake.toml, every corner |
| model_swing | swing_err_pct, settled D - DREF swing, model against transistors | at most 15% | iriwake.toml, every corner |
| model_start_30pf | real_30pf_start_us, the model's real-crystal start-up with 30 pF | at most 10 ms | iriwake.toml, every corner |
| model_start_5pf | real_5pf_start_us, the same with 5 pF | at most 20 ms | iriwake.toml, every corner |
| model_start_caplow | real_30pf_start_us on the schematic core at slow_caplow | at most 10 ms | iw_caplow.toml |

The whole circuit's run has a fixed length of 27 us with EN at 1 us, and READY, EN and FIRE are
all read where they cross half the supply. The growth and the settled swing are measured the
same way on both sides, from FIRE:

- The transistors' swing is the fundamental of D - DREF in consecutive windows of one period from
  FIRE, with each window's mean taken out. The period is the mean spacing of the rising crossings
  in the settled window. The model's swing is its envelope D_per_A I, logged every 20 ns.
- The settled swing is the mean of the swing from 10 to 14 us after FIRE.
- The growth time runs from FIRE to the last rising crossing of 90% of the settled swing before
  the settled window. The last crossing is taken because the pin's step at FIRE shows as a short
  bump in the transistors' swing (110 mV at typical, in the first period) before the growth.
- Each error is abs(model - transistors) / transistors, in percent.

The fundamental is taken because the model's D - DREF is a sine. The transistors' D carries
harmonics at full swing, and half its peak-to-peak is 5% below its fundamental (203 against
216 mV at typical).

The model's real-crystal run stops 30 ms after EN. A crystal that has not given READY by then
prints the run's length as its start-up, which fails both start-up rows.

In signoff/iw_caplow.toml the bench runs as `model.tcl -shunts 30p -projection` on the schematic
core, which leaves out the whole circuit's run and the swing and ring runs. There a schematic
slip reaches the model's parameters. The planted R1 slip (tests/faults/limiter_r1_width.patch)
is aimed at model_start_caplow, and a second entry with the same patch at neg_res_caplow. In
`signoff run signoff/iw_caplow.toml` on revision a68ae10, after the testbench's stop was mended
(doc/failures/model-projection-stop.md), the clean model gave 3.91 ms at slow_caplow with
Re Zpin at -674 ohm. With the slip Re Zpin fell to -177 ohm and the start-up rose to 29.8 ms, so
both fault entries were caught.

## Agreement

The model bench as `signoff sim signoff/iriwake.toml model --corner C --samples 0` ran it on
revision a9fbc8d, on the extracted core with the schematic squarer and the RTL qualifier. The same
command on revision 8812e2f gave the same figures and met all five model rows at the three
corners.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| wake-up, model / transistors (us) | 14.05 / 13.97 | 14.995 / 14.995 | 13.13 / 12.98 |
| err_pct | 0.56 | 0.002 | 1.12 |
| FIRE to 90% of the settled swing, model / transistors (us) | 3.33 / 3.56 | 4.69 / 4.99 | 3.108 / 3.106 |
| rise_err_pct | 6.5 | 6.1 | 0.04 |
| settled swing, model / transistors (mV) | 216.1 / 216.2 | 158.8 / 157.6 | 246.7 / 247.9 |
| swing_err_pct | 0.04 | 0.76 | 0.48 |
| Re Zpin / limiter's part (ohm) | -627 / -1054 | -564 / -979 | -553 / -964 |
| frequency, small signal / transistors running (MHz) | 3.856 / 3.895 | 3.816 / 3.880 | 3.895 / 3.913 |
| L_eff (uH) | 217.0 | 221.1 | 211.6 |
| D - DREF per pin ampere (ohm) | 2403 | 2737 | 2004 |
| knee, limiter run / running amplitude (mV) | 99.6 / 93.4 | 82.1 / 73.1 | 117.3 / 114.8 |
| kick, ring run / open-circuit estimate (uA) | 18.6 / 24.9 | 5.7 / 9.1 | 34.1 / 42.4 |
| kick delay after FIRE (us) | 0.41 | 0.68 | 0.27 |
| start / hold (us) | 0.48 / 4.31 | 1.16 / 4.08 | 0.44 / 3.57 |
| trip rising / falling (V) | 1.570 / 1.467 | 1.565 / 1.462 | 1.570 / 1.467 |
| squarer thresholds, wide rising / narrow rising (mV) | 20.6 / 6.4 | 17.3 / 6.4 | 24.3 / 6.4 |

The wake-up is set by the start, the hold and the count, so model_agree alone hardly sees the
growth. The growth row does. In offline Icarus runs of the model with the typical parameters
above, halving Re Zpin (both parts) moved the growth time from 3.33 to 6.05 us, doubling L_eff
moved it to 6.12 us and halving the kick to 3.94 us, while the wake-up stayed at 14.05 us.
Doubling the knee doubled the settled swing. The settled swing agrees closely by construction,
since the knee is taken where the swing run settles. Its row checks that this block run and the
whole circuit (the macro with its fixture and the cosimulated qualifier, and the crystal's own
shift in frequency) settle at the same swing.

The open-circuit kick that the real crystal takes is too large for the bench resonator, by a
quarter at fast, a third at typical and 60% at slow. doc/failures/model-growth-kick.md keeps the case and the
attempts. The model's squarer reads a sine whose phase runs free from time zero, while the
transistors' oscillation takes its phase from the pin's step, so the model's READY can move by
up to half a period (about 0.13 us, 1% of the wake-up) against the transistors'.

![D - DREF amplitude, model against transistors](model_envelope.png)

The plot is from an earlier model (ideal limiter, open-circuit kick at FIRE), made by
doc/plot_model.tcl on the typical model-bench run of revision 4f79d56. It shows half the
peak-to-peak of D - DREF in 250 ns windows for the transistors, so the steps of D's operating
point while the bias, reference and hold start (2 to 5 us) show as bumps. It has not been redrawn
for this model, because gnuplot is not installed here.

## Real-crystal projection

The same model with the crystal that the bench resonator stands in for (199 mH, 7.96 fF, 100 ohm,
Q about 50,000). The pin's parameters are read at that crystal's own oscillation frequency, and
the open-circuit kick scales with 1/L_eff, so it is 1000 times smaller. At 199 mH the pin's own
impedance is negligible beside the crystal's, so the open-circuit estimate is used there. The
model bench prints these figures at 5 and 30 pF in every CI run, and model_start_30pf and
model_start_5pf judge them. `make projection` runs the same bench at the three corners and plots
the envelopes (doc/plot_real_crystal.tcl).

The table is from the same runs on revision a9fbc8d (extracted core, the squarer as schematic).

| Figure | Typical, 5 pF | Typical, 30 pF | Slow, 5 pF | Slow, 30 pF | Fast, 5 pF | Fast, 30 pF |
|---|---|---|---|---|---|---|
| Re Zpin at the oscillation (ohm) | -370 | -627 | -300 | -553 | -372 | -555 |
| kick (nA) | 19.4 | 24.6 | 6.6 | 8.4 | 35.7 | 42.6 |
| start-up, EN to READY (ms) | 9.39 | 4.44 | 14.30 | 5.82 | 8.87 | 4.97 |
| swing at READY over the wide rising threshold | 1.006 | 1.011 | 1.004 | 1.009 | 1.008 | 1.013 |
| swing at READY over the narrow rising threshold | 3.23 | 3.26 | 2.71 | 2.72 | 3.82 | 3.83 |
| drive level once settled (uW) | 0.29 | 0.37 | 0.09 | 0.15 | 0.56 | 0.70 |

The start-up rows hold with margin at every corner: 5.8 ms at most against 10 ms with 30 pF, and
14.3 ms against 20 ms with 5 pF. The start-up figures moved by under 0.4% from the earlier model,
because READY comes long before any limiting. The drive levels fell by a fifth to two fifths,
since the knee now comes from the running amplitude and the limiter has the tanh curve.

With a real crystal the envelope grows with a time constant of 2 L / (|Re Zpin| - Rs), about
0.76 ms at typical and 30 pF, so the 35 CLKRAW edges of the count take only 9 us of that growth.
READY therefore comes while the swing is barely above the wide threshold (1.004 to 1.013 times
at every corner and shunt). The narrow hysteresis that READY selects gives the running clock a
margin of 2.7 to 3.8 at that moment, and the margin grows from there.

With 5 pF the negative resistance at the crystal's frequency is smaller. At slow it is -300 ohm,
against -553 ohm with 30 pF. The core's own pin impedance is inductive (see the Re(Zpin) curves in
the datasheet), and a shunt capacitor across it lifts the negative resistance that the crystal
sees, the more the nearer the two come to resonance, so 5 pF lifts it much less than 30 pF. The
crystal still starts at every corner, with three times its motional resistance at the worst, but
it takes up to 14.3 ms. The 300 ohm limit of the specification is set with 30 pF and is met there.

![Model envelope with the real crystal, three corners, 5 and 30 pF](real_crystal.png)

The plot is from `make projection` on revision 4f79d56 (the earlier model). The start-up times
in it are within 0.4% of the table above, and the settled levels are 10 to 30% higher.

## Run cost

CPU time of `signoff sim signoff/iriwake.toml model --corner C --samples 0` (user time of the
whole command, extracted core, with at most two such runs side by side):

| Corner | Revision 7224ff4 (30 pF, run to READY) | Revision a9fbc8d |
|---|---|---|
| typical | 94 s | 203 s |
| slow | 91 s | 203 s |
| fast | 87 s | 219 s |

By the file times of the slow run, the extra time is the 5 pF block runs and the model's 5 pF
real-crystal run (about 45 s), the swing run (about 20 s) and the ring run (about 15 s). The rest
is the whole circuit's run to 27 us instead of to READY at about 15 us, with KLU.
