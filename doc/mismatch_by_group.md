# Mismatch by device group

The SKY130 models give every MOS device and every poly resistor its own mismatch draw, scaled by
MC_MM_SWITCH. The models read that parameter where the device is placed, so a local
`.param MC_MM_SWITCH=0` inside a subcircuit switches mismatch off for every device placed inside
it, while the global value that the sign-off sets for a mismatch sample still holds everywhere
else. The devices keep drawing their random numbers in the same order, so a run with one group
switched on gives that group's own part of each sample. For the first-cut amplifier at the slow
corner, the offsets of the single-group runs add up to the offset of the full sample within
0.7 mV in each of 30 samples (the largest offset was 26 mV).

benches/blocks/mismatch_groups.tcl writes such netlists. It copies every cell netlist, puts each
run of devices that belong to one group into a wrapper subcircuit with its own switch, and treats
every other cell as a group of its own. A deck then picks one group with the parameter mm_only
(0 keeps all groups on). For the amplifier:

```
tclsh benches/blocks/mismatch_groups.tcl build/xschem build/check/groups iw_amp \
    replica='^xmir$' sink='^xmi3' resistors='^xr' m3='^xm3\[' m3r='^xm3r$' local='^xm(nt|pr|ps|nd)$'
signoff sim build/check/groups.toml amp_offset --corner typical --samples 30 --at mm_only=0,1,2,3
```

The script prints the numbering (here 1 to 7 for the groups above and "rest", then iw_bias,
iw_limiter, iw_squarer and iw_startup as 8 to 11). build/check/groups.toml is a scratch
configuration of kind models, outside git, with the project's three corners, the five cells read
from build/check/groups/{cell}.spice and one bench amp_offset on benches/blocks/iw_amp_offset.sp.
That deck prints D minus DREF (offset_mv), the drop across R2 (drop_mv) and Re(Zpin) at the
operating point of the zpin bench.

## Shares of the DREF offset

The table gives the sigma of offset_mv over 30 samples, in mV, on the schematic. "Before" is the
first cut (one W 4 um, L 1 um replica unit on NB), "after" is the local sink reference with W 12
um, L 6 um units (see the failure note on the replica unit's spread).

| Group switched on | Before, typical | Before, slow | After, typical | After, slow | After, fast |
|---|---|---|---|---|---|
| all | 10.6 | 13.2 | 1.82 | 2.24 | 1.49 |
| replica sink | 10.7 | 13.3 | 1.77 | 2.21 | 1.41 |
| I3 sink, 25 units | 2.0 | 2.5 | 0.32 | 0.41 | 0.26 |
| R2 and the replica resistor | 0.70 | 0.75 | 0.67 | 0.70 | 0.62 |
| M3 | 0.06 | 0.02 | 0.04 | | |
| M3R | 0.11 | 0.10 | 0.05 | | |
| local reference (MNT, MPR, MPS, MND) | | | 0.01 | 0.00 | 0.00 |
| iw_bias | 0.03 | 0.00 | 0.02 | 0.00 | |
| iw_limiter, iw_squarer, iw_startup, each | under 0.12 | 0.00 | under 0.05 | 0.00 | |

Shared devices drop out of the offset: the NB diode in iw_bias moved the drop across R2 by 10 mV
(sigma, typical) but DREF with it. The local reference moves both by 10.5 mV in the same way.

## Shares of Re(Zpin) at the slow corner

Same runs, sigma of Re(Zpin) at 4 MHz with 30 pF, in ohm. Nominal: -427 before, -418 after.

| Group switched on | Before | After |
|---|---|---|
| all | 60.5 | 58.3 |
| replica sink | 28.4 | 1.3 |
| I3 sink | 1.3 | 0.04 |
| resistors | 1.1 | 1.1 |
| local reference | | 6.2 |
| iw_bias | 3.8 | 4.2 |
| iw_limiter | 35.1 | 25.1 |
| iw_startup | 52.4 | 52.9 |

After the fix the amplifier's part is small, and the spread at slow comes from the start-up
control (the IPTAT that sets the limiter's tail) and the limiter itself. In these 30 samples the
worst Re(Zpin) was -324 ohm after the fix (-333 ohm before), so the margin to -300 ohm under
mismatch rests on those two blocks.
