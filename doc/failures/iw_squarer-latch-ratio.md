# iw_squarer: cross-coupled pfet hysteresis lost to DIBL

With minimum-length loads, the hysteresis was first set by cross-coupled pfets beside the
diode loads (width ratio 1.83 for the wide setting, 1.17 for the narrow one). The hysteresis
testbench (benches/blocks/iw_squarer_hyst.sp, schematic) read 15, 17 and 9 mV wide and under
0.5 mV narrow at typical, slow and fast, against about 40 and 10 mV.

At L=0.15 the drain current depends strongly on Vsd, and the cross-coupled device trips at a
very different Vsd from the diode, so the width ratio no longer sets the current ratio. We
replaced the latch with a steered current. A pair of switches driven by CLKRAW and its
complement sinks an NB-mirrored current (0.55 uA, plus 1.4 uA while READY is low) from the load
on the side that holds the present state. The hysteresis then follows from the current ratio
and the pair's slope factor, and reads 39 and 11 mV at typical.
