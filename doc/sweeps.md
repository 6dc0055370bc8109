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

Each target runs `signoff sim` on benches/sweeps/sweeps.toml with two runs at a time, and
benches/sweeps/measure_sweeps.tcl turns each run's table into figures. The rows of that
configuration hold each figure to the bar in the tables below. A whole-circuit run takes 1 to
3 minutes of one core.

## Enable gap

EN rises at 1 us, falls at 21.03 us (inside a CLKRAW high phase, after READY at every corner),
and rises again after the gap. The run ends 25.2 us after the re-enable, so that a wake-up at the
25 us limit still gives a figure. For each gap the measurement gives:

| Figure | Meaning | Bar |
|---|---|---|
| READY fall | time from EN's fall to READY's fall, and the same in CLKRAW periods | at most 1 period |
| CLK faults | CLK rises between READY's fall and its return, plus one if CLK is still high 20 ns after READY falls | 0 |
| narrowest CLK phase | over the whole run, both enables | at least 50 ns |
| FIRE edges | rising edges of FIRE in the re-enable period (the first period always gave 1) | exactly 1 |
| re-fire | time from the re-enable to FIRE's rise | recorded |
| recount | rising CLKRAW edges from the re-enable's FIRE up to READY's return, the releasing edge included | at least 32 |
| wake-up | time from the re-enable to READY | at most 25 us |

### Typical corner

Run with `make sweep-enable-gap-typical` (tt, 1.8 V, 27 C) with the benches of commit 1e4b9c2,
whose circuits are those of the CI run on revision 3647d9b. The 100 ns point was run afterwards on
its own (`signoff sim benches/sweeps/sweeps.toml gap --corner typical --at gap=100n`), and the
re-fire figure was added to the measurement later and taken from the same runs' tables. The first
enable gave READY after 13.85 us, with one FIRE edge, in every run.

| Gap | READY fall (ns) | READY fall (periods) | CLK faults | Narrowest CLK phase (ns) | FIRE edges | Re-fire (us) | Recount | Wake-up (us) |
|---|---|---|---|---|---|---|---|---|
| 50 ns | 101.6 | 0.40 | 0 | 121.4 | 1 | 0.004 | 35 | 8.91 |
| 100 ns | 96.1 | 0.37 | 0 | 119.5 | 1 | 2.74 | 35 | 11.89 |
| 200 ns | 96.1 | 0.37 | 0 | 119.5 | 1 | 3.70 | 35 | 12.61 |
| 500 ns | 96.1 | 0.37 | 0 | 119.5 | 1 | 3.74 | 35 | 12.69 |
| 1 us | 96.1 | 0.37 | 0 | 119.5 | 1 | 3.74 | 35 | 12.71 |
| 3 us | 96.1 | 0.37 | 0 | 119.5 | 1 | 4.18 | 35 | 13.36 |
| 10 us | 96.1 | 0.37 | 0 | 119.5 | 1 | 4.19 | 35 | 13.37 |

Every figure met its bar. The delayed enable ENA falls 2.65 us after EN, so a gap of 1 us or less
finds the bias and the reference still running and the hold takes 3.7 us, while after 3 or 10 us
they restart first and the hold ends 4.2 us after the re-enable. Gaps of 50 and 100 ns leave the
hold short (see below).

### Slow corner

Run with `make sweep-enable-gap-slow` (ss, 1.62 V, -40 C, resistors and capacitors high) on the
same circuits.

Run with `make sweep-enable-gap-slow` (all seven gaps) with the same benches and circuits, the
re-fire figure taken afterwards as at typical. The first enable gave READY after 14.95 us, with one
FIRE edge, in every run. The disable at 21.03 us falls in a CLKRAW low phase at this corner, so
READY falls at once.

| Gap | READY fall (ns) | READY fall (periods) | CLK faults | Narrowest CLK phase (ns) | FIRE edges | Re-fire (us) | Recount | Wake-up (us) |
|---|---|---|---|---|---|---|---|---|
| 50 ns | 1.25 | 0.005 | 0 | 115.5 | 1 | 0.006 | 35 | 8.79 |
| 100 ns | 1.25 | 0.005 | 0 | 115.5 | 1 | 0.006 | 35 | 8.99 |
| 200 ns | 1.25 | 0.005 | 0 | 115.5 | 1 | 3.27 | 35 | 12.48 |
| 500 ns | 1.25 | 0.005 | 0 | 115.5 | 1 | 4.05 | 35 | 13.12 |
| 1 us | 1.25 | 0.005 | 0 | 115.5 | 1 | 4.05 | 35 | 13.13 |
| 3 us | 1.25 | 0.005 | 0 | 115.5 | 1 | 4.50 | 35 | 14.51 |
| 10 us | 1.25 | 0.005 | 0 | 115.5 | 1 | 5.04 | 35 | 14.83 |

Every figure met its bar. ENA falls 2.96 us after EN at this corner. A full hold with ENA still
high takes 4.05 us here, and 200 ns of EN low leaves it at 3.27 us.

### A short gap leaves the hold uncleared

With a gap of 50 ns (and 100 ns at slow) FIRE falls 3.5 to 5 ns after EN and rises again 4 to
6 ns after the re-enable, so the re-enable skips the hold and fires the tail again while the
crystal is still running. A 100 ns gap at typical and a 200 ns gap at slow shorten the hold to
2.74 and 3.27 us, against a full 3.70 and 4.05 us. The qualifier's count does restart (EN and
FIRE reset it), so READY returns a full 35 CLKRAW edges after the new FIRE and no CLK phase is
short. Every bar of the sweep is met, but the sequence differs from the one the design intends,
in which any EN low clears the hold. Reading iw_startup's schematic, the hold node is restored to
VDD through one pfet of W = 1 um and L = 0.5 um, which takes some hundreds of nanoseconds to
recharge the hold MIM. The hold node itself was not probed in these runs. The failure note
"iw_startup: a short EN low does not clear the hold" keeps the case.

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

Run with `make sweep-disable-phase-typical` on the same circuits. The lock run found the edge at
19.209 us and a period of 256.71 ns.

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

