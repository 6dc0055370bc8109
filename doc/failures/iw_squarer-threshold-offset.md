# iw_squarer: systematic offset from the second stage

After the steered hysteresis went in, the hysteresis testbench (benches/blocks/iw_squarer_hyst.sp,
schematic) showed a systematic offset of -2, +0.1 and -5 mV at typical, slow and fast with no
mismatch. A DC sweep at fast with the hysteresis switches held off gave a gain of only about
37 from D - DREF to OUT, with OUT equal to MIRROR at zero input. The offset was therefore the
distance between the next gate's switching level and the mirror's balance voltage, divided by
that gain. At fast the output NAND switched about 0.2 V above MIRROR.

We gave the mirror pfets cascodes gated by the pair's common source, so that their Vsd stays
close to the diode loads' Vsd at every corner, and added a threshold stage whose nfet is a twin
of the mirror diode. Its cascoded pfet load carries half the summed load current, so the stage
switches where OUT equals MIRROR. The systematic offset fell below 0.12 mV at all three corners.
