# iw_startup: FIRE before the pin reaches its level

The hold started at the supply trip alone, while G could only rise once the limiter's PG had
fallen by the tail pfet's threshold, about 1 V of 1.62 V at slow. PG was pulled down by one
minimum nfet (W 0.42, L 1, about 0.8 uA into the 3.2 pF of CPG). On the extracted core at slow the
pin reached its DC level 3.88 us after EN and FIRE came only 0.41 us later, and in one slow
mismatch sample FIRE came first, the kick was lost and the re-enable took 19.08 us. On the
schematic (a scratch copy of the wake bench, first enable) the new settle-margin measurement reads
1.31 us at typical and 0.01 us at slow for that design.

Once MT conducts, G and XTAL reach their level within about 0.1 us. The slow part is PG, so a
longer hold would only have moved the race.

The hold now waits for an interlock. A replica follower (one 3 um finger of an M3 unit, gate at
VDD, at M3's current density) gives xrep, the level XTAL settles to before FIRE. A low-Vt pfet
pair with four units on the xrep side compares XTAL with xrep and says "level" about n Ut ln 4 (30
to 45 mV) below xrep, well past the replica's own error (XTAL settles about 3 mV under xrep at
every corner on the schematic). XTAL can only get there once G is near VDD, that is once the tail
switch is on. The level flag sets a latch (armed) that only a fall of run clears, on EN low or
supply good lost. armed, not run, now resets and releases the hold and gates the FIRE driver. A
level condition without the latch would be undone by FIRE itself, which drops XTAL by about 0.28
V, and would fire again every hold period. PG is pulled down by two units of the hold's sink stack
in series (W 4, L 1 each, about 5 uA), so the tail switch turns on about 0.8 us after enable and
tracks the hold current.

On the extracted core the wake bench reads a settle margin of 3.91 us at typical and 4.04 us at
slow, with READY at 14.03 to 14.11 us (typical) and 15.12 to 15.13 us (slow) for the first enable
and the re-enable. Over ten mismatch samples at slow the margin is 3.78 to 4.19 us and READY comes
at 15.27 to 16.14 us; the sample that took 19.08 us now takes 15.37 us. FIRE now follows the
interlock rather than the trip after an enable on a settled supply, which costs about 0.15 us at
typical (13.97 us in the CI run of revision 63e1d1d). The replica and the comparator add 6 uA to
the running current (428.5 uA at typical).

A comparator that waits for a level could hold FIRE off for ever, for example if XTAL never got
within its threshold of the replica. The fire_open_slow row of the crossings configuration runs
the core cold at slow (ss, 1.62 V, -40 C) on both supply ramps with the resonator removed: FIRE
came 4.00 us (1 us ramp) and 3.08 us (20 us ramp) after the supply reached 1.62 V, on the
schematic.

Runs: `signoff sim signoff/iriwake.toml wake --corner typical,slow --samples 0` and `wake
--corner slow --samples 10` (extracted core),
`signoff sim signoff/iw_crossings.toml fire_open --corner slow` (schematic),
and scratch copies of the wake bench on the schematic before and after the change.
