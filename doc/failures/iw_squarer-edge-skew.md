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

OUT, the single-ended output of the second stage, swung from rail to rail. It fell from near VDD,
where its cascode and the mirror copy above it sat in triode and added their large capacitance,
and it rose from VSS through a small nfet. The threshold stage after it pulled STAGE up with a
fixed 5 uA and down with an nfet whose gate took the full OUT swing. A rising D therefore met the
slow half of both nodes. At slow OUT crossed its threshold 19.7 ns after a rising D and 11.9 ns
after a falling one, and STAGE added about 6.5 and 3.1 ns.

## Fix

ROUT, an 80 kohm res_high_po from OUT to MIRROR, now holds OUT within about 0.4 V of the mirror's
level, where the cascode and the nfet sink both stay saturated. OUT then follows the difference
of the two copied currents linearly and falls as fast as it rises. Its threshold is unchanged, since OUT equals MIRROR when the two currents balance. The
cascodes went from W24 to W4, which takes capacitance off OUT and STAGE, and all three are equal,
so that every copy sits at one Vsd. Because OUT no longer reaches VDD, STAGE is now held high
while EN is low, in place of OUT. On the sine testbench the skew reads -0.73 ns at slow,
-1.09 ns at typical and -1.20 ns at fast, and the squarer's delay fell to about 13 ns.

The spread under mismatch was then cut. Runs with one device group's mismatch switched on at a
time (benches/blocks/mismatch_groups.tcl, on a scratch deck of the squarer alone with a 150 mV
sine at 3.88 MHz) put the largest share in the pfet diode loads. The loads and all their copies
went from W24 L0.15 to W48 L0.3, four times the area, and the input pair from W8 to W16. The
longer loads need 1.0 V of Vsg at slow, which leaves the pair 0.2 V of Vds. On that deck the
squarer alone reads 47.8 to 51.4% at slow over ten samples.

## Attempts

1. The mirror image of the gain and threshold stages, with STAGE setting and STAGE_B resetting a
   latch of NOR gates (revision c0d7b41). Both edges then followed a falling OUT, and the duty
   read 48.3 to 51.1% at slow under mismatch. But each edge now had a second, earlier switching
   event, and the duty bench at slow took 14598 time points against 10596. In the CI run of that
   revision the iriwake.toml run took 11138 s of user CPU time against 6820 to 7596 s before,
   over a tenth more even without the 20 runs of the new row, and the running current rose by
   9.7 uA. It was left out.
2. Smaller cascodes alone (W4 in place of W24) cut the skew at slow from 10.8 to 7.1 ns on the
   scratch deck, and the larger loads alone left 6.2 ns. Neither removed it.
3. ROUT with the small cascodes and the larger loads, as above, is the design kept. The duty
   bench at slow takes 9798 time points.

In the whole circuit (duty bench, extracted core, ten samples at each corner) the duty now reads
49.4 to 51.5% at typical, 48.3 to 51.6% at slow and 49.9 to 51.7% at fast. The wake bench at
typical reads 432.6 uA of running current against 428.5 uA before, and the squarer's leakage
with EN low at fast fell from 0.20 uA to under 0.01 uA.
