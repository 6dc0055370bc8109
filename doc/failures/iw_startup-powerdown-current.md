# iw_startup: power-down current at the slow and fast corners

After a run and a disable, the block drew 1.3 uA at slow and 0.44 uA at fast.

At -40 C the pnp barely conducts at 0.65 V, so the emitter of the unit pnp stayed charged for milliseconds. That left the amplifier's input nfet on, and current flowed through the diode pfet and the other input device (in reverse) into the grounded amplifier output. Both pnp-side inputs are now pulled to VSS while ENA is low.

At fast, minimum-length logic leaked 25 to 37 nA per um of pfet width at 85 C (147 nA in the ENA driver alone). Every logic device and switch is now L=0.5, which brings the power-down current to about 3 nA at every corner. The longer devices moved the gate thresholds, so the ENA and hold MIMs were trimmed again.

Runs: benches/blocks/iw_startup_seq.sp (slow, fast) and benches/blocks/iw_startup_pd.sp (fast), schematic.
