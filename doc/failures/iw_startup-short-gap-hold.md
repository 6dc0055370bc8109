# iw_startup: a short EN low does not clear the hold

In the whole-circuit enable-gap sweep, with EN low for 50 ns after READY (and 100 ns at slow),
FIRE fell within 5 ns of EN and rose again within 6 ns of the re-enable. The re-enable skipped the
hold and fired the tail again while the crystal still ran. A 100 ns gap at typical and a 200 ns gap
at slow shortened the hold to 2.74 and 3.27 us, against a full 3.70 and 4.05 us. The qualifier
restarted its count, so READY still came 35 CLKRAW edges after the new FIRE and CLK had no short
phase, and every bar of the sweep was met.

## Cause

When run falls, the hold MIM C2 (37 x 37 um, about 3 pF) has to come back from VSS to VDD, about
5 pC, and it was recharged through MP22 alone, one pfet of W = 1 um and L = 0.5 um. With the hold
node probed at typical, run fell 1.8 ns after EN, and hold then rose at about 16 mV/ns because
MP22 stays in saturation at close to 50 uA over most of the swing. It had reached 0.78 V at the
re-enable after 50 ns and 1.43 V after 100 ns. The Schmitt trigger lets done fall only above
1.30 V, so after 50 ns FIRE followed run straight back, and after 100 ns the hold started 0.37 V
short of VDD.

The same reset also cut the first hold at typical. On the first enable supply good rises at
1.48 us, drops at 1.96 us and returns at 2.03 us, and in that 62 ns of run low MP22 brought hold
back only to 1.77 V. The first hold was therefore 3.64 us from run's last rise instead of a full
one.

## Fix

MP22 is now four units of W = 4 um and L = 0.5 um (16 um in all), in the schematic and as four
devices in the pfet row of the layout. We sized it from the 5 pC that C2 needs in the time left
after run falls. In the extracted runs below, hold is within 1 mV of VDD 20 ns after run falls at
typical and fast and 30 ns after at slow, so any EN low of 50 ns or more gives a full hold. The
run path was left alone, because run already falls 1.6 to 2.8 ns after EN. The units are off
(gate at VDD) while the hold runs, and a device-level check at fast (ff, 1.98 V, 85 C) gave about
4 pA of leakage for one unit, against the 1.1 uA sink. In power-down MP22 is on with hold at VDD,
so it adds nothing to the power-down current.

The first attempt mended it. The first hold at typical is now full as well, which moves the first
FIRE 0.12 us later and the first wake-up from 13.85 to 13.97 us.

| Corner, 50 ns gap | Hold at the re-enable | First hold | Re-enable hold | FIRE edges | Re-fire |
|---|---|---|---|---|---|
| typical (1.8 V) | 1.800 V | 3.757 us | 3.787 us | 1 | 3.79 us |
| slow (1.62 V) | 1.620 V | 4.062 us | 4.088 us | 1 | 4.09 us |
| fast (1.98 V) | 1.980 V | 3.561 us | 3.608 us | 1 | 3.61 us |

A hold is timed from run's last rise to FIRE, so the re-enable's hold is within 0.8% (typical),
0.7% (slow) and 1.3% (fast) of the first one. The re-enable's is the longer because run's rise
couples hold some millivolts above VDD through the wider gate.

## Runs

Every run is of the whole circuit with the core extracted (capacitance only), the squarer as
schematic and the qualifier's RTL, on the circuits of commit 10a8477:

- `signoff sim benches/sweeps/sweeps.toml gap` at typical (gap=50n,100n), at slow (gap=100n,200n
  and, separately, gap=50n) and at fast (gap=50n). Figures in "Whole-circuit sweeps of the
  enable", Enable gap.
- The hold, run and done figures above and in Cause come from a copy of the gap deck that also
  saves those three nodes, run at the same corners with gap=50n (and at typical with gap=100n,
  on both revisions). Its measured figures are those of the gap deck.
- `signoff sim signoff/iriwake.toml wake --corner typical --samples 0`: wake_settled 13.97 us
  (13.85 us in CI on the earlier revision), startup_once 1, glitch_free 121.2 ns.
- `signoff sim signoff/iriwake.toml pd --corner fast --samples 0`: pd_current 0.745 uA (0.75 uA
  before).
- `signoff run signoff/iw_core.toml -j 2`: DRC and LVS passed, core_neg_res -555 ohm at the worst
  corner, SIGNOFF PASS.
