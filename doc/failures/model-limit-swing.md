# Model: limited swing at D above the transistors'

The first model scaled the whole of Re(Zpin) with the limiter's describing function. Its swing at
D settled at 1.13 V, against 0.20 V in the transistors (model bench, typical, extracted core),
because Re(Zpin) also holds the amplifier's own positive resistance, which the limiter does not
scale. The pin AC run then also read G per pin ampere, and only that part of Re(Zpin) (-1054 of
-627 ohm at typical) was scaled. The swing settled at 243 mV, against 203 mV as half the
transistors' peak-to-peak (216 mV as their fundamental, which is what the model's sine stands
for).

Two things were left. The describing function was that of an ideal saturation, which holds the
full gain up to the knee, while the pair's transfer bends like a tanh. With the tanh curve and
the same knee (limit amplitude at G over the pair's gain) the swing settled 6.6, 13.2 and 1.7%
above the transistors' fundamental at typical, slow and fast (model bench on the extracted core,
in the runs that led to revision a9fbc8d). The slow ramp at D that gives that knee
also leaves out the rest of the pin at frequency and at full swing.

The knee now comes from the swing run: the pin is driven with a sine current at the oscillation
frequency, and the knee is set where the real part of the pin's fundamental impedance reaches
-Rs. The swing errors are 0.04, 0.76 and 0.48% (revision a9fbc8d). The growth row then moved the
other way (doc/failures/model-growth-kick.md).
