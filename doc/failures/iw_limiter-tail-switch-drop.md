# Limiter: tail 10% short at slow through the FIRE switch

At the slow corner the zpin bench (schematic) printed no figure: the tail carried 0.90 of ten
times IPTAT, outside the 10% that the bench accepts as a fired tail.

The FIRE switch between the IPTAT diode and the tail's gate was W=2 L=0.5. Cold and at 1.62 V its
gate drive is small, and the small sink that ramps the tail down on disable drew 0.3 uA through
it, so the tail gate sat 4.8 mV below the diode. In moderate inversion at -40 C that is about 10%
of current.

The switch is now W=8 L=0.15 with two fingers. The drop is well under a millivolt, and the tail is
0.96, 0.99 and 1.00 of ten times IPTAT at slow, typical and fast. Re(Zpin) is -427, -530 and
-497 ohm.
