# Limiter: the drawn tail and the extracted MIMs cost 45 ohm at slow

With the limiter taken from its layout (zpin, the other blocks schematic), Re(Zpin) at slow was
-381 ohm against -426 ohm on the schematic of that time, and three of the ten mismatch samples
missed the -300 ohm row (worst -267 ohm). On that schematic two samples already missed (worst
-271 ohm), a spread that the review of the first cut traced to the DREF offset of the amplifier.
Typical was -510 ohm against -525 ohm.

Two causes were separated by running the extracted netlist with parts taken out.

The tail is drawn as ten separate W=4 L=1 units in one row with the IPTAT diode, because the
diode in the middle of the row cannot share diffusion with its neighbours. The schematic had one
W=40 device with ten fingers, and the models give that device about 1.8% more current than ten
separate units of the diode's own size. The tail then sat at 0.943 of ten times IPTAT at slow
instead of 0.960, which alone costs 17 ohm. The schematic now holds the tail as ten units and
the pair as two halves each, as drawn, and gives -409 ohm at slow.

Magic's extraction adds the metal4-over-metal3 overlap capacitance inside every MIM array, on top
of the MIM device itself. A bare 20 um cap_mim_m3_1 gets an extra 36 fF between its plates (4.4%).
Because the metal4 plate sits on the MIM top plate, we expect no real field from metal4 to metal3
there, so we read the 343 fF added to Cc as an extraction artifact. It lowers the dominant pole and
costs 32 ohm at slow (-413 ohm without those three capacitors, -381 ohm with them). The MIM units
were not shrunk to offset it, because the drawn Cc would then be 4.7% below its design value.

This is not fixed in the limiter. With the ten-unit schematic the slow corner gives -409 ohm and
one sample of ten misses (worst -286 ohm).
