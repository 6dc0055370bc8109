# iw_startup: latch with the PTAT resistor in one branch only

Our first bandgap node put the nine RP units (RX) between MP2 and rtop only. MP2's drain then
sat about 0.4 V higher than MP1's. When MP2 ran short of headroom, its current fell while MP1's
did not, so emit1 rose above rtop and the amplifier pulled pgate further down. This is positive
feedback. At slow the operating point settled with pgate near 0.14 V, cgate at 1.37 V and MP2 in
triode, and the trip sweep found supply good at 1.66 V with two FIRE edges.

A matching string (RY) now sits between MP1 and emit1, so both mirror drains see the same
voltage and lose headroom together. This also removes the drain-voltage difference between MP1
and MP2 from the core current.

Run: a scratch trip sweep (1.2 to 1.98 V over 200 us, iw_bias feeding NB), slow, schematic.
