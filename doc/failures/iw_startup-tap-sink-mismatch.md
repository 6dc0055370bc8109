# iw_startup: supply trip spread by the tap's PTAT sink

The first cut compared a tap of the supply divider with the emitter of the unit pnp (emit1), and
pulled a PTAT current out of the tap to cancel the Vbe slope. That sink was copied from the core
through two mirrors, one pfet unit (W=2 L=2) into an nfet diode (W=2 L=4) and a four-unit nfet
(W=8 L=4). At -40 C these devices run near weak inversion, so a few millivolts of threshold
mismatch give several percent of current error. The sink drops about 0.4 V across the divider,
so each percent moves the trip by about 5 mV.

We ran the trip testbench at slow with mismatch kept on one group of devices at a time (see the
trip study note for the method). Ten samples gave these spreads (sigma) of the rising trip: tap
sink 74 mV (33 mV without its one early trip), core mirror 20 mV, reference amplifier 17 mV,
comparator 3 mV, divider 1.4 mV, pnp 1.4 mV, and 78 mV with every device at once.

The sink is gone. The comparator now takes its reference from the core's own bandgap node (vref,
the drain of MP2), where the PTAT part is the core current itself across nine RP units, so no
copy of the current is needed. The rising trip reads 1.535 to 1.579 V at slow and 1.540 to
1.580 V at fast over the ten samples of the trip row.

Runs: benches/blocks/iw_startup_trip.sp, slow, ten samples per group, schematic; the trip row
of the crossings configuration, slow and fast, schematic.
