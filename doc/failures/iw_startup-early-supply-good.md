# iw_startup: supply good before the reference has settled

During a 20 us supply ramp the core started at 1.17 V. The comparator was already biased, and its tap had no PTAT sink yet, so it read the supply as good. When the alive flag rose, supply good was asserted for about 1 us at 1.17 V. That closed the hysteresis switch and started the hold.

A 0.24 pF MIM on the alive node now delays the flag by about 0.5 us, so the tap sink settles first. At typical the 20 us ramp then trips at 1.555 V.

That was not enough. At slow, a sweep that starts at 1.2 V still found some mismatch samples asserting supply good between 1.31 and 1.47 V. A resize of the tap-sink mirror made the nominal slow corner do the same (supply good at 1.33 V, three FIRE edges), so that resize was dropped. A supply-good state reached while the reference is still starting is held by the hysteresis.

The comparator's decision is now qualified by the reference's settled state. A copy of the amplifier's input-side current (MP34, two copies of MP5) is compared with five tail units (MN45). While MN1 carries more than 5/8 of the tail, the loop is not regulating, and unbal holds alive low through MN47. The start-up kick also gates the comparator (comp_b is a NAND of comp_out and kick), so nothing can be decided while the start-up path is on. The tap sink itself is gone (see the tap-sink note), and C4 is now a 3x3 um filter that only lets the comparator answer first. Over ten mismatch samples the sweep reads 1.535 to 1.579 V at slow and 1.540 to 1.580 V at fast, with one FIRE edge in each.

Runs: benches/blocks/iw_startup_ramp.sp (typical) and benches/blocks/iw_startup_trip.sp (slow and fast, ten mismatch samples), schematic.
