# Whole-circuit sweeps of the enable

The wake bench sees one disable at one clock phase and one re-enable after a 5 us gap. Two sweeps
outside CI cover the rest: the EN-low time from 50 ns to 10 us, and the EN fall at 16 points of
one clock period. Both run the whole circuit as the sign-off does, with the core's extracted
layout (capacitance only), the squarer as schematic and the qualifier's RTL in d_cosim, on the
bench resonator at 100 ohm and 30 pF. Every run has nominal devices (no mismatch samples).

The decks, the measurement and the scratch configuration are in benches/sweeps/, and
benches/sweeps/rules.mk holds the make targets:

| Target | What it runs |
|---|---|
| `make sweep-enable-gap` | the gap bench at each EN-low time, typical and slow corners |
| `make sweep-disable-phase` | the lock bench, then the phase bench at 16 EN falls, typical and slow corners |
| `make sweep-enable-gap-CORNER`, `make sweep-disable-phase-CORNER` | one corner (typical, slow or fast) |
| `make sweep-supply-dip` | the dip bench at slow, typical and fast, and at 1.62 V hot with ss and ff |

Each target runs `signoff sim` on benches/sweeps/sweeps.toml with two runs at a time, and
benches/sweeps/measure_sweeps.tcl turns each run's table into figures. The rows of that
configuration hold each figure to the bar in the tables below. A whole-circuit run takes 1 to
3 minutes of one core.

## Enable gap

EN rises at 1 us, falls at 21.03 us (after READY at every corner), and rises again after the gap.
The run ends 25.2 us after the re-enable, so that a wake-up at the 25 us limit still gives a
figure. For each gap the measurement gives:

| Figure | Meaning | Bar |
|---|---|---|
| READY fall | time from EN's fall to READY's fall, and the same in CLKRAW periods | at most 1 period |
| CLK faults | CLK rises between READY's fall and its return, plus one if CLK is still high 20 ns after READY falls | 0 |
| narrowest CLK phase | over the whole run, both enables | at least 50 ns |
| FIRE edges | rising edges of FIRE in each enable period | exactly 1 |
| re-fire | time from the re-enable to FIRE's rise | recorded |
| recount | rising CLKRAW edges from the re-enable's FIRE up to READY's return, the releasing edge included | at least 32 |
| wake-up | time from the re-enable to READY | at most 25 us |

### Short gaps

These points were run on the circuits of commit 10a8477, in which the hold reset MP22 of
iw_startup is four pfets of W = 4 um, with `signoff sim benches/sweeps/sweeps.toml gap --corner
CORNER --at gap=...` at typical (tt, 1.8 V, 27 C, gaps of 50 and 100 ns), at slow (ss,
1.62 V, -40 C, resistors and capacitors high, gaps of 100 and 200 ns, and 50 ns in a run of its
own) and at fast (ff, 1.98 V, 85 C, resistors and capacitors low, 50 ns). The first enable gave
READY after 13.97 us at typical, 15.00 us at slow and 12.98 us at fast, with one FIRE edge, in
every run.

| Corner | Gap | READY fall (ns) | READY fall (periods) | CLK faults | Narrowest CLK phase (ns) | FIRE edges | Re-fire (us) | Recount | Wake-up (us) |
|---|---|---|---|---|---|---|---|---|---|
| typical | 50 ns | 1.09 | 0.004 | 0 | 121.2 | 1 | 3.79 | 35 | 12.73 |
| typical | 100 ns | 1.09 | 0.004 | 0 | 121.2 | 1 | 3.79 | 35 | 12.73 |
| slow | 50 ns | 1.32 | 0.005 | 0 | 115.6 | 1 | 4.09 | 35 | 13.13 |
| slow | 100 ns | 1.32 | 0.005 | 0 | 115.6 | 1 | 4.09 | 35 | 13.11 |
| slow | 200 ns | 1.32 | 0.005 | 0 | 115.6 | 1 | 4.09 | 35 | 14.19 |
| fast | 50 ns | 1.04 | 0.004 | 0 | 125.0 | 1 | 3.61 | 35 | 12.46 |

Every figure met its bar, and a 50 ns EN low now gives a full hold at all three corners. ENA is
still high after these gaps (in the earlier runs it fell 2.65 us after EN at typical and
2.96 us at slow), so the bias and the reference keep running and the re-fire is the hold
alone. The hold after the re-enable is within 1.3% of the first enable's at every corner, as
the failure note "iw_startup: a short EN low does not clear the hold" shows with the hold node
probed. The first FIRE now
comes 0.12 us later at typical than on the earlier revision, so the disable at 21.03 us falls
in a CLKRAW low phase there too and READY falls at once. The wake-up after the re-enable depends
on how much the crystal still rings, which is why it grows from 13.1 to 14.2 us between the 100
and 200 ns gaps at slow.

### Earlier revision

Before MP22 was widened (one pfet of W = 1 um), the sweep ran over all seven gaps from 50 ns to
10 us at typical and slow, with the benches of commit 1e4b9c2 and the circuits of the CI run on
revision 3647d9b. Every bar was met. The first enable gave READY after 13.85 us at typical and
14.95 us at slow. The re-fire was 0.004 us after a 50 ns gap at typical and 0.006 us after 50
and 100 ns at slow, so FIRE came straight back, and 2.74 us (100 ns, typical) and 3.27 us
(200 ns, slow) where the hold was cut short. A full hold with ENA still high took 3.70 to 3.74 us
at typical and 4.05 us at slow, and after 3 or 10 us, when the bias and the reference restart
first, the re-fire was 4.18 to 4.19 us at typical and 4.50 to 5.04 us at slow, with wake-ups of
13.36 to 13.37 us at typical and 14.51 to 14.83 us at slow. The gaps from 500 ns up, and 200 ns
at typical, were not run again on the new circuits.

## Disable phase

A lock run (benches/sweeps/lock.sp) enables the circuit and finds the 16th rising CLKRAW edge
after READY, and the mean period over those 16 periods. The phase bench then lets EN fall at
that edge plus k/16 of the period, for k = 0 to 15, and runs 5 us on, past ENA's fall. The
phase bench is the lock deck up to the EN fall, so the edge lands where the lock run found it.
The measurement checks this: it prints the EN fall's phase after the last CLKRAW rise before it,
in sixteenths of the period measured in the same run, and every run below read k plus 0.036
(0.6 ns, the EN input's own delay). For each point it gives READY's fall, the CLK faults after it
and the narrowest CLK phase, with the bars of the gap sweep.

### Typical corner

Run with `make sweep-disable-phase-typical` on the circuits of the CI run on revision 3647d9b,
the earlier revision of the gap sweep. The lock run found the edge at 19.209 us and a period of
256.71 ns.

| k | EN fall (us) | Measured phase (16ths) | READY fall (ns) | READY fall (periods) | CLK faults | Narrowest CLK phase (ns) |
|---|---|---|---|---|---|---|
| 0 | 19.2090 | 0.035 | 119.9 | 0.467 | 0 | 119.3 |
| 1 | 19.2251 | 1.036 | 104.0 | 0.405 | 0 | 119.4 |
| 2 | 19.2411 | 2.036 | 88.0 | 0.343 | 0 | 119.5 |
| 3 | 19.2571 | 3.036 | 72.1 | 0.281 | 0 | 119.6 |
| 4 | 19.2732 | 4.036 | 56.2 | 0.219 | 0 | 119.7 |
| 5 | 19.2892 | 5.036 | 40.8 | 0.159 | 0 | 120.3 |
| 6 | 19.3053 | 6.036 | 26.7 | 0.104 | 0 | 121.4 |
| 7 | 19.3213 | 7.036 | 12.5 | 0.049 | 0 | 121.4 |
| 8 | 19.3374 | 8.036 | 1.09 | 0.004 | 0 | 121.4 |
| 9 | 19.3534 | 9.036 | 1.10 | 0.004 | 0 | 121.4 |
| 10 | 19.3694 | 10.036 | 1.12 | 0.004 | 0 | 121.4 |
| 11 | 19.3855 | 11.036 | 1.13 | 0.004 | 0 | 121.4 |
| 12 | 19.4015 | 12.036 | 1.15 | 0.004 | 0 | 121.4 |
| 13 | 19.4176 | 13.036 | 1.17 | 0.005 | 0 | 121.4 |
| 14 | 19.4336 | 14.036 | 1.20 | 0.005 | 0 | 121.4 |
| 15 | 19.4497 | 15.036 | 1.09 | 0.004 | 0 | 121.4 |

Every point met its bars. An EN fall in a CLKRAW high phase (k = 0 to 7) closes the gate at
CLKRAW's next fall, so READY and the last CLK pulse end together and the pulse keeps its full
width. In a low phase (k = 8 to 15) the gate closes about 1.1 ns after EN falls. The narrowest
CLK phase is that of the running clock, 121.4 ns, except for a fall early in a high phase
(k = 0 to 5), where the last CLK pulse comes out up to 2.1 ns narrower (119.3 ns). That pulse is
the CLKRAW pulse during which FIRE falls and the tail starts to ramp down, which we take to be
the cause; it was not probed further.

### Slow corner

Run with `make sweep-disable-phase-slow` with the same benches and circuits. The lock run found
the edge at 20.324 us and a period of 257.74 ns.

| k | EN fall (us) | Measured phase (16ths) | READY fall (ns) | READY fall (periods) | CLK faults | Narrowest CLK phase (ns) |
|---|---|---|---|---|---|---|
| 0 | 20.3243 | 0.035 | 114.8 | 0.445 | 0 | 113.8 |
| 1 | 20.3404 | 1.035 | 98.9 | 0.384 | 0 | 114.0 |
| 2 | 20.3565 | 2.035 | 83.0 | 0.322 | 0 | 114.3 |
| 3 | 20.3726 | 3.035 | 67.3 | 0.261 | 0 | 114.6 |
| 4 | 20.3887 | 4.035 | 51.9 | 0.201 | 0 | 115.4 |
| 5 | 20.4048 | 5.035 | 37.6 | 0.146 | 0 | 115.5 |
| 6 | 20.4209 | 6.035 | 24.0 | 0.093 | 0 | 115.5 |
| 7 | 20.4370 | 7.035 | 5.91 | 0.023 | 0 | 115.5 |
| 8 | 20.4531 | 8.035 | 1.31 | 0.005 | 0 | 115.5 |
| 9 | 20.4692 | 9.035 | 1.33 | 0.005 | 0 | 115.5 |
| 10 | 20.4853 | 10.035 | 1.24 | 0.005 | 0 | 115.5 |
| 11 | 20.5014 | 11.035 | 1.28 | 0.005 | 0 | 115.5 |
| 12 | 20.5176 | 12.035 | 1.31 | 0.005 | 0 | 115.5 |
| 13 | 20.5337 | 13.035 | 1.22 | 0.005 | 0 | 115.5 |
| 14 | 20.5498 | 14.035 | 1.35 | 0.005 | 0 | 115.5 |
| 15 | 20.5659 | 15.035 | 1.22 | 0.005 | 0 | 115.5 |

Every point met its bars. The pattern is that of the typical corner, with the gate closing 1.2 to
1.4 ns after EN in a low phase. The last CLK pulse narrows in the same way, to 113.8 ns for a fall
just after a CLKRAW rise (k = 0 to 4), against the running clock's 115.5 ns.


## Supply dip

The dip bench runs to READY and then lowers the supply, the host's logic supply and EN together
by 150 mV at 20 us, for 2 us at the bottom with 100 ns edges. The run ends 25.2 us after the
supply is back. The measurement counts FIRE's and READY's falls over the run, and where they
fell it gives the time from the supply's return to FIRE's new rise (re-fire) and to READY's
return. The narrowest CLK phase is taken over the whole run and must be at least 50 ns.

A dip from 1.62 V crosses the falling trip (about 1.47 V, see the datasheet), so the start-up
control reads a brown-out. It clears the hold, the interlock's latch and FIRE, the qualifier
drops READY, and the enable sequence runs again once the supply is back. From 1.8 and 1.98 V
the dip stays above the falling trip and nothing moves.

Figures from `make sweep-supply-dip` on revision fd769ef (extracted core, nominal devices):

| Corner | Supply | FIRE falls | READY falls | Re-fire | READY back | Narrowest CLK phase |
|---|---|---|---|---|---|---|
| slow (ss, -40 C) | 1.62 V | 1 | 1 | 4.43 us | 13.81 us | 111.9 ns |
| ss, 85 C | 1.62 V | 1 | 1 | 4.95 us | 13.92 us | 122.1 ns |
| ff, 85 C | 1.62 V | 1 | 1 | 3.90 us | 12.89 us | 119.4 ns |
| typical | 1.8 V | 0 | 0 | | | 114.9 ns |
| fast (ff, 85 C) | 1.98 V | 0 | 0 | | | 117.7 ns |

Every run meets the 50 ns phase, and where READY fell it came back within the 25 us of a
wake-up. The dip_wake row of the scratch configuration reads "not measured" at typical and fast,
where READY never fell.
