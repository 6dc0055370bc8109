# iw_startup: a 50 ns EN low does not clear the hold

In the whole-circuit enable-gap sweep at typical, with EN low for 50 ns after READY, FIRE fell
3.5 ns after EN and rose again 4 ns after the re-enable. The re-enable skipped the 3 us hold and
fired the tail again while the crystal still ran. With 200 ns and longer gaps the hold ran in full
(3.70 us). The qualifier restarted its count, so READY still came 35 CLKRAW edges after the new
FIRE and CLK had no short phase, and every bar of the sweep was met.

Cause, from the schematic (the hold node was not probed): when run falls, the hold MIM is
recharged to VDD through one pfet of W = 1 um and L = 0.5 um, which does not restore it in 50 ns,
so the Schmitt trigger that ends the hold keeps its output and FIRE follows run straight back.

Not mended. A wider reset pfet, or a reset that holds FIRE low until the hold node is back near
VDD, would make any EN low clear the hold.

Run: benches/sweeps/gap.sp, typical, core extracted (doc/sweeps.md).
