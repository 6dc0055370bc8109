# Amplifier: DREF offset from unlike sink devices

With the I3 sink drawn as one 25-finger device and its replica as one single-finger device of
the same finger size, the DC operating point in benches/blocks/iw_loop_zpin.sp (schematic) put
DREF 8 mV above D at the slow corner and 5 mV below it at the fast corner, against 5 mV allowed.
The multi-finger device shares its inner diffusions, so its junction areas and stress
parameters differ from the single finger, and the two mirrors did not match across corners.

The sink is now 25 repeated copies of the NB unit, and M3 is 25 repeated copies of its replica's
two-finger unit. The same bench gives an offset under 1 uV at typical, slow and fast (nominal
devices; mismatch not run here).
