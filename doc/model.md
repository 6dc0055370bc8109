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
| Kick | FIRE adds KICK to the motional current | KICK = abs(sum of dV exp(-j w t)) / (w L_eff) over XTAL's step with the shunt and no crystal, sequence run |
| Growth | dI/dt = -(Re Zpin(I) + Rs) I / 2 L_eff | Re Zpin, L_eff, f: pin AC run, at the frequency where the loop reactance w L - 1/(w C) + Im Zpin crosses zero; L_eff is half the slope of that reactance in w |
| Limiting | Re Zpin(I) = Re Zpin - Re_limiter (1 - N(D_per_A I / knee)) | N is the describing function of an ideal symmetrical limiter ("Single-Pin" Integrated Crystal Oscillators, Section III). Re_limiter is the part of Re Zpin that comes through G, and D_per_A the swing of D - DREF per pin ampere, both from the pin AC run. knee = limit amplitude at G over the pair's small-signal gain, limiter run |
| Squarer | CLKRAW from D - DREF = D_per_A I sin(w t), with the wide thresholds until READY and the narrow ones after | thresholds: two squarers on a slow triangle, READY low and high, sequence run |
| Disable | EN low drops FIRE and the negative resistance at once; ENA holds the squarer for 2.5 us | fixed |

The bench `model` (benches/model/model.tcl, a command bench in signoff/iriwake.toml) makes the
block runs on the netlist that signoff simulates at its corner, runs the model in Icarus, runs
the whole circuit's wake-up once more in ngspice, and prints err_pct with every parameter beside
it. The agreement is taken with the bench resonator (199 uH, 7.96 pF, 100 ohm) and 30 pF.

## Agreement

The model bench at the typical corner, as `make projection` ran it on revision 4f79d56, on the
extracted core with the schematic squarer and the RTL qualifier:

| Figure | Value |
|---|---|
| wake-up, model | 13.53 us |
| wake-up, transistors | 13.97 us |
| err_pct | 3.2% |
| Re Zpin at 3.856 MHz / limiter's part | -627 ohm / -1054 ohm |
| L_eff | 217 uH |
| D - DREF per pin ampere | 2403 ohm |
| limit at G / pair gain / knee | 52.8 mV / 0.531 / 99.6 mV |
| trip rising / falling | 1.570 V / 1.467 V |
| start / hold | 0.48 us / 4.31 us |
| kick | 24.9 uA |
| squarer thresholds, wide / narrow | +20.6, -20.3 mV / +6.4, -6.3 mV |

The same run gave err_pct = 5.3% at slow (model 14.20 us, transistors 15.00 us) and 0.9% at
fast (12.87 us, 12.98 us). The CI run of revision 63e1d1d (`make test` on a clean clone) gave
the same three figures and the same 30 pF projection.

The wake-up is set by the start, the hold and the count. The kick already leaves about 60 mV at
D, three times the wide threshold, so the growth adds less than a period. The model's swing at D
settles at 243 mV against 203 mV in the transistors (20% high). The limiter's describing function
alone does not give all of the limiting: the amplifier's own compression at large swings is left
out. doc/failures/model-limit-swing.md keeps the case.

The model's squarer reads a sine whose phase runs free from time zero, while the transistors'
oscillation takes its phase from the FIRE step. The model's READY therefore moves with the FIRE
time by up to half a period (about 0.13 us, 1% of the wake-up). When the widened hold reset moved
FIRE 0.12 us later at typical, the transistors' wake-up grew by 0.12 us and the model's did not,
and err_pct rose from 2.3% to 3.2%.

![D - DREF amplitude, model against transistors](model_envelope.png)

The plot (doc/plot_model.tcl on the typical model-bench run above) shows half the peak-to-peak of
D - DREF in 250 ns windows for the transistors, so the steps of D's operating point while the
bias, reference and hold start (2 to 5 us) show as bumps, and the model's D_per_A times its
motional current.

## Real-crystal projection

The same model with the crystal that the bench resonator stands in for (199 mH, 7.96 fF, 100 ohm,
Q about 50,000). The pin's parameters are read at that crystal's own oscillation frequency, and
the kick scales with 1/L_eff, so it is 1000 times smaller. The model bench prints these figures
at 30 pF in every CI run, and `make projection` runs it at 5 and 30 pF at the three corners and
plots the envelopes (doc/plot_real_crystal.tcl).

The table is from `make projection` on revision 4f79d56 (extracted core, the squarer as
schematic).

| Figure | Typical, 5 pF | Typical, 30 pF | Slow, 5 pF | Slow, 30 pF | Fast, 5 pF | Fast, 30 pF |
|---|---|---|---|---|---|---|
| Re Zpin at the oscillation (ohm) | -370 | -627 | -300 | -553 | -372 | -555 |
| kick (nA) | 19.4 | 24.6 | 6.6 | 8.4 | 35.7 | 42.6 |
| start-up, EN to READY (ms) | 9.36 | 4.43 | 14.25 | 5.81 | 8.84 | 4.96 |
| swing at READY over the wide rising threshold | 1.006 | 1.011 | 1.004 | 1.010 | 1.009 | 1.013 |
| swing at READY over the narrow rising threshold | 3.23 | 3.26 | 2.71 | 2.72 | 3.82 | 3.83 |
| drive level once settled (uW) | 0.50 | 0.49 | 0.21 | 0.22 | 0.89 | 0.89 |

With a real crystal the envelope grows with a time constant of 2 L / (|Re Zpin| - Rs), about
0.76 ms at typical and 30 pF, so the 35 CLKRAW edges of the count take only 9 us of that growth.
READY therefore comes while the swing is barely above the wide threshold (1.004 to 1.013 times
at every corner and shunt). The narrow hysteresis that READY selects gives the running clock a
margin of 2.7 to 3.8 at that moment, and the margin grows from there. Note that the model's
limited swing is about 20% above the transistors' (see above), so the drive level is an upper
bound.

With 5 pF the negative resistance at the crystal's frequency is smaller. At slow it is -300 ohm,
against -553 ohm with 30 pF. The core's own pin impedance is inductive (see the Re(Zpin) curves in
the datasheet), and a shunt capacitor across it lifts the negative resistance that the crystal
sees, the more the nearer the two come to resonance, so 5 pF lifts it much less than 30 pF. The
crystal still starts at every corner, with three times its motional resistance at the worst, but
it takes up to 14.2 ms. The 300 ohm limit of the specification is set with 30 pF and is met there.

![Model envelope with the real crystal, three corners, 5 and 30 pF](real_crystal.png)
