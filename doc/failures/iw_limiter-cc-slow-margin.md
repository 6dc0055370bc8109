# Limiter: Cc too large for Re(Zpin) at slow under mismatch, once the core was extracted

With the whole core taken from its layout, zpin at slow read -351 ohm nominal, and two of the ten
mismatch samples missed the -300 ohm row (worst -265 ohm, `signoff sim signoff/iriwake.toml zpin
--corner slow`, extracted core). Typical and fast held (-410 and -424 ohm worst). The losses
against the schematic (-417 ohm nominal, -384 worst) are the drawn tail, the extraction's extra
capacitance at G inside the MIM arrays (see the note on the extracted slow margin), and the
channel wiring of D, DREF and G between the cells.

At slow the resistors are high, so tau_a = (R1 + RLS) Cc is longest there, and at 4 MHz the
dominant pole already takes a large share of the loop's phase. The first cut had sized Cc for the
kick at cold with low MIM capacitance with much to spare: that kick decayed to the solver floor.
A sweep of the four Cc units on the schematic (zpin at slow, ten samples; kick at ss, 1.62 V,
-40 C, res high, cap low) gave:

| Cc unit | Re(Zpin) at slow, nominal and worst of ten | Kick residual, cold, low MIM |
|---|---|---|
| 29.9 um (7.25 pF) | -417, -384 ohm | -139 dB (floor) |
| 26 um (5.5 pF) | -594, -519 ohm | -139 dB (floor) |
| 23 um (4.3 pF) | -674, -581 ohm | -43 dB |

Fix: the four Cc units are 26 um (5.5 pF), so tau_a is near 21 ns, with the 23 um point's 3 dB
to the -40 dB row as the measure of what is left. On the extracted core zpin now reads -553 ohm
nominal and -472 ohm worst at slow, -568 and -515 ohm worst at typical and fast, and the kick
stays under -87 dB at every corner and sample. The cold, low-MIM kick remains a row of its own
(kick_caplow, signoff/iw_caplow.toml). The extraction's extra MIM capacitance makes the extracted
kick slightly optimistic, by the same 4 to 5% of Cc; the margin above covers it.
