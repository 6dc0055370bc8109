# iw_startup: reference loop rang after enable

The first core used L=4 mirror pfets with a 2-unit diode at 0.6 uA on the pfet gate line. After EN rose, the gate line swung between 0.08 V and 0.68 V for about 5 us. The supply-good flag toggled, so the hold started and was reset once, and FIRE came 6.8 us after EN.

The gate-line pole (a weak diode driving every mirror gate, near 1 MHz) sat below the loop's crossover, which is set by the amplifier output and its MIM. We moved the mirrors to L=2, raised the diode to four units (2.5 uA) and made the common-source nfet long (W=2 L=4). The reference then settles about 1 us after EN, and FIRE follows 3.8 us after EN.

Run: benches/blocks/iw_startup_seq.sp, typical, schematic.
