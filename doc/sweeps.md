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

Run with `make sweep-enable-gap-typical` (tt, 1.8 V, 27 C) on this branch's first sweep commit,
whose circuits are those of the CI run on revision 3647d9b. The 100 ns point was run later on its
own with `signoff sim benches/sweeps/sweeps.toml gap --corner typical --at gap=100n`. The first
enable gave READY after 13.85 us, one FIRE edge, in every run.

| Gap | READY fall (ns) | READY fall (periods) | CLK faults | Narrowest CLK phase (ns) | FIRE edges | Re-fire (us) | Recount | Wake-up (us) |
|---|---|---|---|---|---|---|---|---|
| 50 ns | 101.6 | 0.40 | 0 | 121.4 | 1 | 0.004 | 35 | 8.91 |
| 100 ns | @T100@ |
| 200 ns | 96.1 | 0.37 | 0 | 119.5 | 1 | 3.70 | 35 | 12.61 |
| 500 ns | 96.1 | 0.37 | 0 | 119.5 | 1 | 3.74 | 35 | 12.69 |
| 1 us | 96.1 | 0.37 | 0 | 119.5 | 1 | 3.74 | 35 | 12.71 |
| 3 us | 96.1 | 0.37 | 0 | 119.5 | 1 | 4.18 | 35 | 13.36 |
| 10 us | 96.1 | 0.37 | 0 | 119.5 | 1 | 4.19 | 35 | 13.37 |

Every figure met its bar. The delayed enable ENA falls 2.65 us after EN, so a gap of 1 us or less
finds the bias and the reference still running and the hold takes 3.7 us, while after 3 or 10 us
they restart first and the hold ends 4.2 us after the re-enable.

### Slow corner

Run with `make sweep-enable-gap-slow` (ss, 1.62 V, -40 C, resistors and capacitors high) on the
same circuits.

@SLOW_GAP@

### A 50 ns gap leaves the hold uncleared

With a 50 ns gap FIRE falls 3.5 ns after EN and rises again 4 ns after the re-enable, so the
re-enable skips the 3 us hold and fires the tail again while the crystal is still running. The
qualifier's count does restart (EN and FIRE reset it), so READY returns a full 35 CLKRAW edges
later and no CLK phase is short. Every bar of the sweep is met, but the sequence differs from the
one the design intends, in which any EN low clears the hold. Reading iw_startup's schematic, the
hold node is restored to VDD through one W = 1 um, L = 0.5 um pfet, which cannot recharge the hold
MIM in 50 ns. The hold node itself was not probed in these runs. The note
doc/failures/iw_startup-short-gap-hold.md keeps the case.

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
CLK phase in these runs is an ordinary high phase of the running clock, 119.3 to 121.4 ns.

### Slow corner

Run with `make sweep-disable-phase-slow` on the same circuits.

@SLOW_PHASE@
