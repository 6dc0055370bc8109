# Model: limited swing at D 20% high

The first model scaled the whole of Re(Zpin) with the limiter's describing function. Its swing at
D settled at 1.13 V, against 0.20 V in the transistors (model bench, typical, extracted core),
because Re(Zpin) also holds the amplifier's own positive resistance, which the limiter does not
scale. The pin AC run now also reads G per pin ampere, and only that part of Re(Zpin) (-1037 of
-612 ohm at typical) is scaled. The swing then settles at 243 mV, still 20% high. The rest is the
amplifier's compression at large swings, which the model leaves out. The wake-up time does not
depend on it, since the count starts right after the kick. The drive level of the real-crystal
projection is therefore an upper bound.
