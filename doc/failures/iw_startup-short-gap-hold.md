# iw_startup: a short EN low does not clear the hold

In the whole-circuit enable-gap sweep, with EN low for 50 ns after READY (and 100 ns at slow),
FIRE fell within 5 ns of EN and rose again within 6 ns of the re-enable. The re-enable skipped the
hold and fired the tail again while the crystal still ran. A 100 ns gap at typical and a 200 ns gap
at slow shortened the hold to 2.74 and 3.27 us, against a full 3.70 and 4.05 us. The qualifier
restarted its count, so READY still came 35 CLKRAW edges after the new FIRE and CLK had no short
phase, and every bar of the sweep was met.

Cause, from the schematic (the hold node was not probed): when run falls, the hold MIM is
recharged to VDD through one pfet of W = 1 um and L = 0.5 um, which needs some hundreds of
nanoseconds, so the Schmitt trigger that ends the hold keeps its output and FIRE follows run
straight back.

Not mended. A wider reset pfet, or a reset that holds FIRE low until the hold node is back near
VDD, would make any EN low clear the hold.

Runs: benches/sweeps/gap.sp at typical and slow, core extracted ("Whole-circuit sweeps of the
enable", Enable gap).
