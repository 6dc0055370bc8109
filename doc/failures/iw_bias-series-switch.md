# Bias: the IREF series switch choked below 1.5 V

In the whole circuit the 1 us and 20 us supply ramps differed by 3.17 us at typical (ramp bench,
schematic), against 2 us. A debug run of the 20 us ramp showed the supply monitor reading "supply
good" at 1.38 V, where it should trip at 1.54 V.

The IREF series switch was a single nfet with its gate at VDD. It must pass the diode level of
about 0.72 V, so its gate drive was VDD - 0.72 V less a body-raised threshold, and below about
1.5 V it limited IREF (3.6 uA at 1.3 V in a DC sweep of iw_bias at typical). NB drooped, the
reference's amplifier and tap sink starved, and the tap rose above the reference early.

A pfet now sits beside the nfet as a transmission gate. The pfet passes the current at low supply
because the host source lifts IREF until the pfet conducts. NB now holds within 4 mV of its final
value from 1.1 V at typical and within 15 mV from 1.2 V at slow. The 20 us ramp then trips at
1.55 V and the ramp difference is 1.28 us at typical.
