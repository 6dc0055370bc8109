# iw_startup: supply good before the reference has settled

During a 20 us supply ramp the core started at 1.17 V. The comparator was already biased, and its tap had no PTAT sink yet, so it read the supply as good. When the alive flag rose, supply good was asserted for about 1 us at 1.17 V. That closed the hysteresis switch and started the hold.

A 0.24 pF MIM on the alive node now delays the flag by about 0.5 us, so the tap sink settles first. At typical the 20 us ramp then trips at 1.555 V.

This is not fully fixed. At slow, a sweep that starts at 1.2 V still finds some mismatch samples asserting supply good between 1.31 and 1.47 V. A resize of the tap-sink mirror made the nominal slow corner do the same (supply good at 1.33 V, three FIRE edges), so that resize was dropped. A supply-good state reached while the reference is still starting is held by the hysteresis. The comparator decision needs an explicit qualification against the reference's own settling.

Runs: benches/blocks/iw_startup_ramp.sp (typical) and benches/blocks/iw_startup_trip.sp (slow, ten mismatch samples), schematic.
