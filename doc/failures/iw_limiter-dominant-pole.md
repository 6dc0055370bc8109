# Limiter: the dominant pole sits at (R1 + RLS) Cc, not R1 Cc

The first limiter had Cc = 35 pF from G to VSS, sized for tau_a = R1 Cc near 30 ns. The block
bench benches/blocks/iw_loop_zpin.sp (schematic, typical) gave Re(Zpin) = +236 ohm at 4 MHz,
although the low-frequency value was -314 ohm, and the limiter's gain from D to G rolled off
near 1.1 MHz instead of 5 MHz.

The current that charges Cc comes from VDD through RLS and R1. The twin side of the pair carries
the opposite signal current, so T is not an AC ground once G is held by Cc, and the pole moves to
1 / ((R1 + RLS) Cc), four times lower than intended.

Cc is now 7.4 pF, so tau_a = (R1 + RLS) Cc is near 30 ns. Because both resistors are res_high_po,
tau_a still tracks |Rn0| over the resistor corners. The same bench then gave -443 ohm at typical
with the first R1 and -511 ohm after the gain changes below.
