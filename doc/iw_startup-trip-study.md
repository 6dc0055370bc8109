# iw_startup: supply trip and reference start-up

The start-up control compares a divided supply with the bandgap node of its own delta-Vbe
reference. The core regulates emit1 (unit pnp) against rtop, which sits one RP above the emitter
of the eight-unit pnp, so each branch carries the PTAT current I = Vt ln(8) / RP. Nine more RP
units (RX) lie between MP2 and rtop, and a matching string (RY) between MP1 and emit1. The drain
of MP2 (vref) is therefore a Vbe plus about 0.41 V of PTAT, which is flat over temperature at
nine units. The comparator trips when the divider's tap (RB over RA plus RB, about 0.79 of the
supply) reaches vref, at 1.55 V nominal at every corner. Shorting RA1 once the supply is good
gives about 70 mV of hysteresis.

Because the PTAT part of vref is the core current itself, no copy of the current is needed.
The RY string keeps both mirror drains at the same voltage, so the two branches lose headroom
together at low supply (see the failure note on the one-branch latch).

## Qualification and start-up

The comparator's answer only counts once the reference regulates. A copy of the amplifier's
input-side current (MP34) is compared with five tail units (MN45). While MN1 carries more than
5/8 of the tail, unbal holds the alive flag low. The start-up kick also gates the comparator, and
a 3x3 um MIM on alive lets the comparator answer before supply good can rise.

The loop's dominant pole is C1 (20x20 um) at cgate, with RZ (92 kohm) in series to put a zero
near the crossover. Our own probe at the gate of MN3 (an inductor break that keeps the operating
point) gives 62, 71 and 74 deg of phase margin at slow, typical and fast with crossovers of 2.2,
1.7 and 1.3 MHz. The refloop bench of the sign-off is the figure that counts for the row.

## Mismatch by groups

The kit's models scale every mismatch term by 1/sqrt(mult), with the FET threshold and the
poly sheet resistance as AGAUSS(0,1,1)/sqrt(l w mult) and the pnp's Is and beta as
AGAUSS(0,1,1)/sqrt(mult). The instance parameter mult enters nothing else (the device
currents are not multiplied by it). A study copy of the netlist with mult=1e12 on every device
outside one group therefore removes their mismatch and leaves the group's own draws unchanged,
since every instance still draws in the same order. We wrote such copies under build/study (not
in git) and ran the trip testbench on them through a scratch configuration whose schematic path
holds a [vars] entry, one group at a time (`signoff sim ... trip --corner slow -D group=amp`).

| Group, rising trip at slow, ten samples | First cut, sigma | This design, sigma |
|---|---|---|
| every device | 78 mV (1.316 to 1.612 V) | 13.5 mV (1.535 to 1.579 V) |
| tap PTAT sink (MP13, MN10, MN11) | 74 mV (33 mV without one early trip) | removed |
| core mirror (MP1, MP2, MP3) | 20 mV | 7.0 mV |
| reference amplifier | 17 mV | 13.5 mV |
| comparator | 3.2 mV | 5.0 mV |
| divider segments (W=0.35 res_high_po) | 1.4 mV | 1.0 mV |
| pnps and resistors of the core | 1.4 mV | 2.1 mV |
| every other device (start-up, detector, logic) | | 0.3 mV |

The estimate that named the W=0.35 divider segments as a large contributor does not hold: they
give about 1 mV. The reference amplifier is now the largest contributor. Its offset moves the
trip by about 13 times, and most of it comes from the low-Vt load (MP5, MP6), which cannot grow
much further without a slow mirror pole in the loop.

## Trip window and the ramp budget

The hold starts at the later of supply good and the interlock's latch (XTAL at a replica of its
level, see the failure note on FIRE before the pin reaches its level). In the 20 us ramp the interlock's
level flag is up long before the trip, so the hold starts at the trip. At slow the ramp
difference is then close to the lateness in the 1 us ramp plus 12.3 us/V times (1.62 V minus the
trip). The lateness is the time from the supply reaching 1.62 V to the later of the supply-good
edge and the latch. Before the interlock it was the reference's alone, 0.23 to 0.44 us at slow
over ten mismatch samples in a scratch 1 us ramp (0.26 to 0.31 us at typical).

The interlock adds nothing to it at slow. Its comparator's tail is a copy of the reference's PTAT
current, so the level flag cannot rise before the reference runs, and by then XTAL has followed
the supply. In a scratch copy of the ramp bench on the schematic (slow, ten mismatch samples) the
latch came 2 ns after supply good in every sample, 0.30 to 0.36 us after the supply reached
1.62 V in the 1 us ramp. In the 20 us ramp the level flag rose 3.9 to 4.3 us before the supply
reached 1.62 V and the trip came 0.25 to 0.78 us before it. FIRE came 0.60 to 1.11 us later in
the 1 us ramp than in the 20 us ramp, which is the ramp difference up to the spread of the
growth after FIRE. On the extracted core at slow the ramp bench reads 13.93 and 13.55 us without
mismatch, a difference of 0.39 us, and differences of 0.22 to 1.27 us over ten samples.

The trip window is 1.51 to 1.59 V. The ceiling leaves 30 mV under 1.62 V. The floor
costs 12.3 x 0.11 = 1.35 us of ramp difference, so with a lateness target of at most 0.45 us
(for the later of supply good and the latch) a part at the floor still has 0.2 us of margin
under the 2 us limit. The ten samples of the trip
row read 1.535 to 1.579 V at slow and 1.540 to 1.580 V at fast, inside that window with about
25 mV and 10 mV to spare.

## Results

The first table is from `signoff sim` on the schematic (estimated wire loads), with iw_startup on
its own layout only where the column says so. The ramp rows at typical and fast and the cold
crossings ran with the 34 um hold MIM (the hold does not enter the ramp difference); every other
figure is from the design as committed.

| Row | Limit | Slow | Typical | Fast |
|---|---|---|---|---|
| trip_window, ten samples | 1.51 to 1.59 V | 1.535 to 1.579 | | 1.540 to 1.580 |
| trip_window, iw_startup extracted | 1.51 to 1.59 V | 1.527 to 1.567 | | |
| ref_startup, iw_startup and iw_bias | at most 2 us | 0.82 | 0.80 | 0.92 |
| ref_startup, iw_startup extracted | at most 2 us | 1.17 | 1.19 | 1.32 |
| ramp_difference | at most 2 us | 0.81 | 0.39 | 0.47 |
| ramp_difference_mismatch, ten samples | at most 2 us | 0.05 to 1.26 | 0.26 to 1.07 | 0.25 to 0.80 |
| ramp_difference_mismatch, iw_startup extracted | at most 2 us | 0.25 to 1.31 (0.90 nominal) | | |
| wake_settled (first enable, re-enable) | at most 25 us | 14.31, 13.60 | 12.94 to 13.12 | 12.58 to 12.61 |
| wake_mismatch, ten samples | at most 25 us | 13.71 to 17.96 | | |
| startup_once, nominal and ten samples at slow | exactly 1 | 1 | 1 | 1 |
| run_current | at most 500 uA | | 407.7 | |
| pd_current | at most 2 uA | | | 0.71 |

The ref_startup row prints the largest of its three figures (the 100 us ramp reads 0 at every
corner). The cold crossings at -40 C (one nominal run each, ramp bench, schematic) read:

| Process, -40 C | 1.62 V | 1.98 V |
|---|---|---|
| ss, res and cap high | 0.82 us | 0.73 us |
| tt | 0.51 us | 0.52 us |
| ff, res and cap low | 0.70 us | 0.74 us |

On the whole core from its extracted layout (the sign-off's own configuration, refstart and
refloop as command benches on the core):

| Row | Limit | Slow | Typical | Fast |
|---|---|---|---|---|
| ref_stability | at least 45 deg | 56.6 | 64.2 | 69.1 |
| ref_stability, schematic | at least 45 deg | 62.1 | 70.3 | 73.6 |
| ref_startup | at most 2 us | 1.18 | 1.18 | 1.30 |
| ramp_difference, nominal and ten samples | at most 2 us | 0.42, 0.22 to 1.30 | | |
| wake_settled | at most 25 us | | 13.37 to 13.85 | |
| run_current | at most 500 uA | | 422.4 | |
| pd_current | at most 2 uA | | | 0.75 |

The running current on the core rose with the other blocks' changes, not with this one: on the
schematic the same run reads 422.3 uA, and iw_startup with iw_bias alone draws 33.4 uA against
33.5 uA for the first cut (a scratch block run at typical).

The hold MIM grew from 34 to 37 um. With the faster reference FIRE came 0.4 us earlier at slow,
in the middle of XTAL's ramp, and the weaker kick cost 3.7 us of the first wake-up (17.3 us).
At 37 um FIRE comes 4.2 us after enable at slow, as in the first cut.

In a 20 us ramp from 0 V, a short supply-good pulse can still occur when the reference starts
(scratch runs: 1.15 V at typical, 1.03 V at fast). It restarts the hold, which is reset again
within a few hundred ns, so FIRE is not affected (one FIRE edge, and the ramp rows above).
