# Simulation cost of the sign-off

Most of the sign-off's time goes into four whole-circuit transient benches (wake, ramp, duty and
drive), which simulate the macro with its extracted core, the squarer's schematic and the
qualifier's RTL through d_cosim. The spec check of signoff/iriwake.toml runs each of them at the
typical, slow and fast corners, and the rows with ten mismatch samples add ten runs at each of
their corners.

| Bench | Runs in the spec check | Rows with samples |
|---|---|---|
| wake | 33 (11 at each corner) | wake_mismatch and its twins, at every corner |
| ramp | 33 (11 at each corner) | ramp_difference_mismatch, at every corner |
| duty | 30 (10 at each corner) | duty at typical, duty_corners at slow and fast |
| drive | 6 (5 and 30 pF at each corner) | none |

In the CI run of revision 63e1d1d the spec check took 199 CPU-minutes, of which wake took 107 and
ramp 52. The wake, ramp and duty benches now end their runs from READY, and all four run on KLU
with a print step chosen for each bench. We measured each bench at least once at each corner with
nominal devices, before and after, and ran the new wake deck on ten mismatch samples at typical
and slow and the new ramp deck on ten at slow. The spec check is projected from those runs.

## How the figures were measured

Every figure is the user plus system CPU time of one ngspice process, so the load from other
users of the machine does not enter. For the new decks we ran `signoff sim signoff/iriwake.toml
BENCH --corner CORNER --samples 0` with a small script named ngspice first on that command's
PATH, which ran the installed ngspice under GNU time (`/usr/bin/time -f "%U %S"`). The old
decks were timed with GNU time around the whole `signoff sim` command (revision 7224ff4), less
5.6 s, which is the mean of what `signoff sim` spent outside ngspice (extraction of the core and
netlist preparation) in the new runs (4.6 to 6.6 s). A ramp run holds both ramps in one ngspice
process. Every run simulated the extracted core from `make layout`, capacitance only, as
iriwake.toml does. Runs went two at a time on a shared 8-core machine with one thread each.

The same deck run twice gave CPU times up to 25% apart (the wake deck at 5 ns took 66, 73 and
89 s at typical), because the cores and caches are shared with other jobs. Differences under
about 15% between single runs are within that spread.

## CPU time per run

Seconds of ngspice CPU time for one run, nominal devices. Where a deck ran more than once, the
table gives the mean (wake and duty at typical, two runs each, and ramp at typical, three runs).

| Bench | Typical before | Typical after | Slow before | Slow after | Fast before | Fast after |
|---|---|---|---|---|---|---|
| wake | 191.0 | 73.9 | 185.6 | 72.7 | 217.6 | 77.8 |
| ramp | 84.0 | 57.9 | 95.3 | 50.0 | 78.4 | 61.8 |
| duty | 91.3 | 37.8 | 100.6 | 40.9 | 91.2 | 39.0 |
| drive, each of two runs | 80.9 | 47.5, 50.4 | 71.2 | 52.4, 56.6 | 83.2 | 50.3, 53.5 |

## Spec check

Each cell below is the runs of a bench at a corner times their CPU time, in CPU-minutes. Before
the change a mismatch sample is taken to cost as much as the nominal run of its corner. That holds
for the old wake deck, which had a fixed length, and CI's 107 minutes for it match the estimate.
Now that the runs end at READY, a slower sample runs longer. At slow, ten wake samples took 77.9 s
on average against 68.6 s for the nominal run of the same batch, and ten ramp samples 64.8 s
against 56.8 s, about 14% more. At typical, ten wake samples took 82.6 s against 71.3 s, and two
duty samples 42.5 s against 37.8 s for the nominal run. The after columns use those measured
samples, and samples 14% longer than the nominal run where none were measured.

| Bench | Typical before | Typical after | Slow before | Slow after | Fast before | Fast after | Total before | Total after |
|---|---|---|---|---|---|---|---|---|
| wake | 35.0 | 15.0 | 34.0 | 14.2 | 39.9 | 16.0 | 108.9 (107 in CI) | 45.2 |
| ramp | 15.4 | 12.0 | 17.5 | 11.6 | 14.4 | 12.8 | 47.2 (52 in CI) | 36.4 |
| duty | 16.7 | 7.7 | 1.7 | 0.7 | 1.5 | 0.7 | 19.9 | 9.0 |
| drive | 2.7 | 1.6 | 2.4 | 1.8 | 2.8 | 1.7 | 7.8 | 5.2 |
| other benches | | | | | | | 12.3 | 12.3 |
| spec check | | | | | | | 199 (CI) | 108 |

The other benches (zpin, kick, pd, refstart, model, refloop and the logic and flow benches) are
not changed. Their share is what remains of the CI run's 199 minutes after CI's figures for wake
and ramp and our estimate for duty and drive. Our estimate of the old ramp runs is 10% under what
CI measured, which fits samples that run longer in a deck that already stopped on READY. From
nominal runs alone the spec check would come to 98 CPU-minutes, so 108 is the figure to hold
against the 110-minute aim, and it leaves little room.

On 8 cores 108 CPU-minutes are 13.5 minutes of simulation if the runs share the cores evenly,
and on a 2-core machine 54 minutes (against about 25 and 100 minutes before). The 91 CPU-minutes
saved would take about 11 minutes off the 28 min 11 s of the last CI on 8 cores, and `make wake`
adds one wake run at typical (about 80 s with the extraction), so CI should end near 19 minutes.
That is a projection, since CI itself was not run here.

## What changed in each bench

The wake bench used to run 61.2 us, leaving 25 us after each enable for READY whatever the
wake-up time. It now stops when READY passes half the supply, or 25.2 us after EN when READY is
late, so that a late wake-up still gives a window longer than the limit and fails its row. EN then
stays high for 4.93 us (about 19.2 clock periods, enough for the 16 periods measured after READY),
falls early in a CLK high phase, stays low for 5 us, and rises again. The run stops again at the
second READY and goes on for 1 us, which holds the first released clock periods. At typical the
run now ends at about 39 us, and without any change of solver or step that alone cut the CPU time
from 191 to 121 s.

In the old deck EN fell at a fixed 31.03 us, which landed in a CLK low phase at typical and fast
and in a high phase at slow. Since the fall now follows READY, it lands 33 to 74 ns after a CLK
rise at every corner, where the gate has to wait for CLKRAW to go low. The narrowest CLK phase is
then the last pulse before the disable, 1.6 to 2.4 ns shorter than the running pulses, so
min_pulse_ns reads 114.2, 119.6 and 122.6 ns at slow, typical and fast against 115.6, 121.2 and
125.0 ns before.

The ramp and duty benches stop when READY passes half the supply, the level at which
benches/measure.tcl reads it, where they used to stop at 1.5 V. The ramp bench then goes on for
1 us, about four clock periods, and a READY that falls anywhere in its record fails the row, so
that a READY glitch cannot read as an early wake-up. The wake bench is read the same way: a READY
that falls again while EN is high, or a record that ends less than 1 us after READY, gives that
enable no wake-up time and the run fails.

## Levers

KLU and the print step were measured on the new decks. The print step is also the largest step
that ngspice takes, so a longer one saves time while the crystal's oscillation builds up. The
trapezoidal rule reads a high-Q oscillation slightly low in frequency at a long step, and the
error grows with the square of the step, so the wake bench, which measures the clock, uses 4 ns.

| Wake, typical | CPU s | t_ready_us, first | clk_mhz | min_pulse_ns |
|---|---|---|---|---|
| default solver, 2 ns | 120.5 | 13.967 | 3.8955 | 119.64 |
| KLU, 2 ns | 84.7, 85.7 | 13.967 | 3.8954 | 119.61 |
| default solver, 5 ns | 83.4 | 13.972 | 3.8922 | 119.73 |
| KLU, 3 ns | 78.5 | 13.968 | 3.8945 | 119.59 |
| KLU, 4 ns (kept) | 75.0, 72.8 | 13.970 | 3.8934 | 119.62 |
| KLU, 5 ns | 66.2, 73.5, 89.0 | 13.972 | 3.8923 | 119.72 |

At slow the old deck gave t_ready 14.995 us and clk_mhz 3.8799 for the first enable. The new deck
with KLU gave 14.997 and 3.8790 at 3 ns (85.4 s), 15.000 and 3.8776 at 4 ns (72.7 s), and 15.002
and 3.8764 at 5 ns (63.6 s), so 5 ns reads the clock 0.09% low, close to the 0.1% that we allow
for a change of settings. At fast, 5 ns read it 0.08% low and 4 ns 0.05% low.

| Bench | Setting | CPU s | Figures |
|---|---|---|---|
| ramp, typical | default solver, 2 ns | 83.1 | t1 12.959, t20 12.794, diff 0.1652 us |
| ramp, typical | KLU, 2 ns | 91.2 | t1 12.959, t20 12.794, diff 0.1653 us |
| ramp, typical | default solver, 5 ns | 71.2 | t1 12.964, t20 12.800, diff 0.1641 us |
| ramp, typical | KLU, 3 ns | 66.3 | t1 12.961, t20 12.796, diff 0.1651 us |
| ramp, typical | KLU, 5 ns (kept) | 64.9, 54.3, 54.5 | t1 12.964, t20 12.800, diff 0.1641 us |
| duty, typical | default solver, 1 ns (old deck) | 91.3 | 47.972% |
| duty, typical | KLU, 1 ns | 62.3 | 47.971% |
| duty, typical | default solver, 5 ns | 54.8 | 47.982% |
| duty, typical | KLU, 5 ns (kept) | 38.2, 37.4 | 47.972% |
| duty, slow | default solver, 1 ns (old deck) | 100.6 | 45.668% |
| duty, slow | KLU, 1 ns | 72.5 | 45.667% |
| duty, slow | KLU, 2 ns | 55.8 | 45.619% |
| duty, slow | KLU, 5 ns (kept) | 40.9 | 45.559% |
| duty, fast | default solver, 1 ns (old deck) | 91.2 | 49.623% |
| duty, fast | KLU, 1 ns | 77.2 | 49.619% |
| duty, fast | KLU, 5 ns (kept) | 39.0 | 49.605% |
| drive, typical, 30 pF | default solver, 2 ns (old deck) | 80.9 | 133.81 uA |
| drive, typical, 30 pF | KLU, 2 ns (kept) | 60.5, 47.5 | 133.76 uA |
| drive, typical, 30 pF | KLU, 3 ns | 64.2 | 133.64 uA |
| drive, typical, 30 pF | default solver, 5 ns | 56.5 | 133.33 uA |
| drive, typical, 30 pF | KLU, 5 ns | 47.8 | 133.23 uA |

KLU gained nothing on the ramp deck at 2 ns, but at 5 ns it ran faster than the default solver in
every run, so it stays. The duty bench runs at 5 ns. At typical, where its ten mismatch samples
run, the nominal duty is unchanged to 0.001 points, and samples 1 and 2 read 48.180 and 48.734%
against 48.202 and 48.758% at 1 ns (42.5 s against 71.8 s of CPU time on average). At slow the
duty reads 0.11 points lower than at 1 ns, and at fast 0.02 points lower, which is 0.28 and
0.05 ns of the high phase. The drive bench keeps its 2 ns step, because a longer step reads the
current's peak up to 0.4% low, which is the unsafe side of a maximum.

Against the old decks at the same corner, the kept settings make t_ready later by 3 to 5 ns and
the ramp times later by 5 to 7 ns, read clk_mhz 0.05 to 0.06% low, and move ramp_difference by
1.1 ns at most, idd_run_ua by less than 0.01%, the duty by 0.11 points at most and i_peak_ua by
0.04% at most.

## In CI

The Makefile runs the four configurations side by side and prints the CPU time of each run,
every simulation and tool below it included. In `.ci/run` on clean clones (8 cores, nothing else
running on the machine) they read:

| Configuration | Revision bee2ce0 | Revision 5034132 | Revision 9b19d74 | Revision f31e214 | Revision 6baee19 |
|---|---|---|---|---|---|
| iriwake.toml, wall | 1068 s | 1121 s | 1004 s | 1281 s | 1593 s |
| iriwake.toml, user and system CPU | 7259 s | 7596 s | 6820 s | 9163 s | 11283 s |
| iw_caplow.toml, user and system CPU | 164 s | 163 s | 147 s | 157 s | 203 s |
| iw_core.toml, user and system CPU | 61 s | 54 s | 60 s | 62 s | 69 s |
| iw_crossings.toml, user and system CPU | 518 s | 519 s | 474 s | 559 s | 700 s |
| `make test`, wall | 1091 s | 1144 s | 1029 s | 1307 s | 1618 s |
| `.ci/run`, wall, `make wake` included | 1172 s | 1221 s | 1107 s | 1420 s | 1727 s |

Revision 5034132 moved wake from a 4 ns to a 5 ns step and kick from 0.5 to 1 ns, each of which
keeps its figures (wake's frequency within 0.07%, kick's residual unchanged at typical), and yet
its run read 5% more CPU time than the one before. Revision 9b19d74 changed only documents and
the pending list, and its run read 10% less than 5034132. Whole runs on this machine differ by
that much with nothing changed, so the columns bound the cost rather than rank the revisions.

The spec check is nearly all of the iriwake.toml run (its faults take 14 s of wall time and the
netlists some seconds), so it cost 114 to 127 CPU-minutes in CI. That is under two thirds of the
199 CPU-minutes before, but above the 110 aimed at. The projection above came to 108 because it
counted the other benches at their old cost: since then the model bench grew from about 1.5 to
3.5 CPU-minutes a corner (the 5 pF runs, the swing and ring runs and a longer transistor run),
and the interlock and the slower tail switch added about 0.8 us to every enable. On a 2-core
machine the spec check would take about an hour, and the whole of `.ci/run` somewhat more.

Revision f31e214 added the duty_corners row, 20 more duty runs at slow and fast, and changed the
squarer, which every whole-circuit run simulates. The squarer's change costs no simulation time:
in ngspice's own counts (`rusage`), the duty deck with nominal devices took 43276 transient
iterations against 44120 with the old squarer at slow, 43278 against 43894 at typical and 44160
against 46932 at fast, and the wake deck 76537 against 75632 at typical. The iteration count does
not depend on the load of the machine, so it compares the two circuits better than CPU time. Run
one after the other on an idle machine, the two wake decks took 89.8 and 109.8 s of user CPU time,
new and old, where the table above measured 74 s for the old deck. The machine of the f31e214 run
was therefore slower than that of the earlier runs, so that column is not comparable with the
others. Its 9163 CPU-seconds (153 minutes) for iriwake.toml hold the 20 new duty runs, about
18 CPU-minutes, since a duty run took 54 s on average in that run (from the times of its files). On a 2-core machine that run would take
about 77 minutes for iriwake.toml alone, and `.ci/run` somewhat more, under the 120 minutes that
a landing allows. Revision 6baee19 changed only documents after f31e214, and its run on the same
machine took 23% more CPU time for iriwake.toml (11283 s, 94 minutes on 2 cores), so runs on
this machine now differ by about a fifth with nothing changed.
