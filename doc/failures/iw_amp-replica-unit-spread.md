# Amplifier: DREF spread from the single replica unit

With ten mismatch samples the wake bench (typical, schematic) put DREF between 21 mV below and
19 mV above the mean of D (sigma 13 mV). At the slow corner the zpin bench read -333 ohm in the
worst sample against -427 ohm nominal, so the offset cost most of the margin to -300 ohm.

The replica sink was one NB unit (W 4 um, L 1 um) against the 25 units of the I3 sink, and its
own spread of about 2.4% in current went straight into DREF across the 0.45 V drop. Runs with
mismatch on one device group at a time (see Mismatch by device group) gave, at the fired
operating point, a sigma of 10.7 mV from the replica unit alone, 2.0 mV from the 25 sink units,
0.7 mV from R2 against the replica resistor and under 0.2 mV from everything else, the bias
included. NB itself drops out, because the sink and its replica share it.

A larger unit on NB was tried first and dropped. A long unit does not track the NB diode: at the
diode's gate voltage a W 16 um, L 4 um device carried 1.6 to 1.9 times the current of the W 4 um,
L 1 um diode from the fast to the slow corner, so I3 would have moved with the corner, and 26
such units would have put about 10 pF on NB, which the start-up control shares.

The fix copies NB once into a local diode that has the size of a sink unit, through a 1:1 pfet
mirror (MNT, MPR, MPS, MND). The 25 sink units, the replica sink and the local diode are all W
12 um, L 6 um. The W/L of 2 keeps gm/Id low and the area is 18 times the old unit. The sink's
saturation voltage is then 0.14 V at slow and 0.22 V at fast, against about 0.74 V at XTAL at the
fired operating point. The copy adds 20 uA, and EN low now also pulls NBL to VSS and PBL to VDD.

| Figure (schematic) | Before | After |
|---|---|---|
| DREF offset at the fired operating point, typical, 30 samples, sigma | 10.6 mV | 1.8 mV |
| dref_offset_mv, wake, typical, 10 samples | -21 to +19 mV (sigma 13) | -4.1 to +3.3 mV (sigma 2.4) |
| t_ready_us, wake, typical, 10 samples | up to 17 us | 12.9 to 13.2 us |
| Re(Zpin), slow, nominal and worst of 10 samples | -427 / -333 ohm | -418 / -380 ohm |
| idd_run_ua, wake, typical, nominal | 408 uA | 423 uA |

Nominally DREF now sits 0.03 mV above the mean of D (wake, typical). The "before" figures of the
wake bench are those of the first-cut review, the others are from runs of this change.

The remaining spread of Re(Zpin) under mismatch now comes mostly from the start-up control and
the limiter (the IPTAT that sets the tail, and the pair), not from the amplifier.
