# iw_squarer: rising edge later than the falling edge

At the slow corner the CLK duty cycle read 45.6% with nominal devices, and the project's row of ten
mismatch samples at slow (duty_corners) read 41.2 to 47.8%, four samples under 45% (`signoff sim`
of the duty bench, extracted core). The typical samples of the locked row had passed at 45.7 to
49.2%, and nothing ran mismatch at slow.

D - DREF itself was high for about half the period. In the same whole-circuit run at slow,
CLKRAW rose 27.4 ns after the rising zero crossing of D - DREF and fell 15.6 ns after the falling
one. On the block's sine testbench (benches/blocks/iw_squarer_sine.sp, 100 mV at 4 MHz,
schematic) the skew read 10.5 ns at slow, 4.7 ns at typical and 1.2 ns at fast.

## Cause

The second stage was single-ended, and both of its nodes were faster in one direction. OUT
swings from rail to rail. It falls from near VDD, where its cascode and the mirror copy above it
sit in triode and add their large capacitance, and it rises from VSS through a small nfet. The
threshold stage after it pulls STAGE up with a fixed 5 uA and down with an nfet whose gate is at
the full OUT swing. A rising D therefore met the slow half of both nodes. At slow OUT crossed its
threshold 19.7 ns after a rising D and 11.9 ns after a falling one, and STAGE added about 6.5
and 3.1 ns. On a scratch sine deck, cascodes of W4 in place of W24 cut the skew at slow from 10.8
to 7.1 ns but did not remove it.

## Fix

We added the mirror image of the gain and threshold stages. Its OUT_B falls when D falls, and
STAGE_B rises. STAGE sets a latch of two NOR gates and STAGE_B resets it, so each CLKRAW edge
follows a falling OUT through a rising STAGE, and both edges see the same delay. STAGE_B is held
high while EN is low, so the latch rests reset and CLKRAW low. On the sine testbench the skew
fell to -0.14 ns at slow, -0.42 ns at typical and -0.32 ns at fast.

With that alone the spread under mismatch stayed wide. A scratch deck of the squarer alone on a
150 mV sine at 3.88 MHz gave 45.0 to 51.7% at slow over ten samples. Runs with one device group's
mismatch switched on at a time (benches/blocks/mismatch_groups.tcl) put the largest share in the
pfet diode loads (47.3 to 51.3% on their own), then the input pair and each path. The loads and
all their copies went from W24 L0.15 to W48 L0.3, four times the area, and the input pair from
W8 to W16. The same deck then read 47.8 to 51.0% at slow. The longer loads need 1.0 V of Vsg at
slow, which leaves the pair 0.2 V of Vds, and they cut the squarer's leakage with EN low at fast
from 0.20 uA to under 0.01 uA.

In the whole circuit (duty bench, extracted core, ten samples at each corner) the duty now reads
49.3 to 51.2% at typical, 48.3 to 51.1% at slow and 50.0 to 51.4% at fast. The second path costs
current: the wake bench at typical reads 438.2 uA against 428.5 uA before.
