# Iriwake datasheet

Iriwake is a 4 MHz single-pin crystal oscillator for SKY130. The crystal connects between XTAL
and VSS, and the macro gives the pin a negative resistance large enough to start and hold the
crystal with 30 pF of shunt capacitance. Every block exists at transistor level and the whole
circuit runs at the three corners with ten fixed-seed mismatch samples where matching matters.
The core cells are drawn in Magic, and each figure below says whether it comes from the
schematic (estimated wire loads) or the extracted layout (capacitance only).

## Pins

| Pin | Direction | Level | Notes |
|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | core, squarer and logic |
| VSS | supply | 0 V | crystal return |
| XTAL | analog | about 0.63 V DC when fired (zpin operating point, typical, schematic) | crystal to VSS, 5 to 30 pF shunt; pulled to VSS in power-down |
| EN | input | CMOS | asserted high; low is power-down |
| IREF | input | 10 uA sourced into the pin | opened in power-down, so the host source sits at its compliance |
| CLK | output | CMOS, drives a kit cell and 0.1 pF | low until released |
| READY | output | CMOS | asserted with the first released CLK edge |

## How it works

M3 is a source follower from G to XTAL, so the crystal current returns through M3 into R2 at the
drain D. The limiter compares D with DREF, a replica of D's quiescent level, and drives G in the
inverting sense. With gms the conductance at M3's source and a_lim the limiter's small-signal
gain, the pin impedance is

    Zin = (1 - G(s)) / gms,   G0 = gm3 R2 a_lim

so the pin is negative once G0 exceeds one. Once the limiter's pair switches fully, G carries a
square wave of amplitude R1 I2 / 2 (about 50 mV), which sets the crystal amplitude.

A differential pair in weak inversion cannot have more gain than its output swing over 2 n Ut,
so with a constant tail the gain would move as R1 / T. The tail I2 is therefore ten copies of
IPTAT, the ΔVbe / Rp current of the start-up control's reference, and the pair's gain becomes a
ratio of res_high_po resistors.

The dominant pole sits at G. Its capacitor Cc draws its current through RLS as well as R1, so the
pole is at 1 / ((R1 + RLS) Cc), about 30 ns with Cc = 7.25 pF (four 29.9 um MIM units). Both resistors are res_high_po, so
the pole tracks |Rn0| over the resistor corners and the pin stays stable with 30 pF and no
crystal.

### Blocks

| Block | Ports | Content | Design current, typical |
|---|---|---|---|
| iw_bias | VDD VSS IREF EN NB PB | nfet diode behind a transmission-gate switch, nfet and pfet lines; EN is ENA | 20 uA with IREF |
| iw_amp | VDD VSS XTAL G D DREF NB EN | M3 as 25 units, R2 as five parallel 9 kohm units, I3 sink of 25 long units (W12 L6) fed from a local copy of NB, a one-unit replica into 25 R2 for DREF | 280 uA |
| iw_limiter | VDD VSS D DREF G FIRE IPTAT EN NB | weak-inversion pair (W/L 600, two halves each in a common centroid), R1 near 1 kohm and its twin, RLS, Cc, tail of ten IPTAT units steered by FIRE | 100 uA at 27 C |
| iw_startup | VDD VSS EN NB FIRE IPTAT ENA | 1:8 pnp ΔVbe reference with a static start-up path and a zero in its loop; a comparator of the divided supply against the reference's bandgap node (about 1.55 V rising, 70 mV hysteresis), qualified by a detector of the reference's balance; 3 us hold, FIRE driver, enable delay | 14 uA plus IPTAT |
| iw_squarer | VDD VSS D DREF EN NB READY CLKRAW | nfet-input comparator, hysteresis about 40 mV until READY and 10 mV after, CLKRAW low when off | 20 uA |
| iw_qualifier | CLKRAW EN FIRE CLK READY | SystemVerilog; counts 32 CLKRAW edges after FIRE, then opens a latch clock gate | kit cells only |

The currents are design values; the measured total is under Performance.

ENA is a delayed enable from iw_startup. It rises with EN and falls 2 to 3 us after EN falls, so
the bias, squarer and limiter stay on while the tail ramps down and the qualifier closes its gate.

### Enable and disable

| Step | Enable | Disable |
|---|---|---|
| 1 | EN raises ENA at once; bias and reference start; the limiter's RLS switch turns on slowly and G and XTAL rise to their DC level | FIRE falls at once; the qualifier closes the gate at the next CLKRAW low and drops READY |
| 2 | once VDD is above the rising trip, the 3 us hold runs; below the falling trip it is cleared | the tail current ramps down over about 1 us |
| 3 | FIRE steers I2 into the pair; G falls by RLS I2 + A and kicks the crystal | ENA falls; G and XTAL are pulled to VSS by long devices, then everything is off |
| 4 | the envelope grows; the squarer starts toggling | |
| 5 | the qualifier counts 35 CLKRAW edges (2 to release its reset, then 32) and releases CLK with READY | |

Any EN low clears the hold, FIRE and the edge count, so a re-enable always waits a full hold and
32 new edges.

![XTAL, D and CLK from enable at the typical corner](wake_typical.png)

The plot is from `make wake` (wake bench, typical corner, nominal devices). EN rises at 1 us,
falls at 31.03 us inside a CLK phase, and rises again at 36 us; each enable leaves 25 us for
READY, so that a wake-up at the limit still gives a figure. XTAL rises in about 0.5 us after
enable, which is quicker than the 1 us that the plan asked for; the drive bench takes its peak
current over this ramp too.

## Performance

See the table in the README for every row at every corner, with its netlist. From that run
(`make test` in CI, the core extracted): Re(Zpin) at 4 MHz with 30 pF is -627 ohm typical and
-553 ohm at slow, -472 ohm in the worst of ten mismatch samples; wake-up takes 12.9 to 14.9 us
with nominal devices and at most 16.5 us under mismatch; the running supply current is 422 uA at
typical against 500 uA, so the 300 uA stretch row is not met; the power-down current is 0.75 uA
at fast, 85 C. The duty cycle under mismatch (duty bench, ten samples at typical) ranged from
46.6% to 49.2%, inside the 45 to 55% stretch row. The DREF offset from D's mean has a sigma of
2.4 mV over ten samples at typical (wake bench, schematic).

## Layout

The core is drawn by one Magic script a cell (layout/), and layout/iw_core.tcl places the four
cells in a row and wires them over a channel of metal3 tracks above them, with the core's ports
on those tracks at its left edge. The core measures about 659 x 240 um; the start-up control
(221 x 197 um) sets its height. It has no DRC error in Magic's full rules and the kit's KLayout
deck, and matches its schematic in LVS (`signoff run signoff/iw_core.toml`).

![The drawn core: bias, start-up control, limiter and amplifier, left to right](iw_core_layout.png)

Matching: the limiter pair is a common centroid of two halves each with dummies, R1 and its twin
are interleaved in one array, the tail units sit in one row around the IPTAT diode, the I3 sink
units and the replica's sink share one row with the replica at its centroid, R2 and the replica
resistor are interleaved units of one res_high_po array, the 1:8 pnp pair is a 3 x 3 centroid and
the reference's mirror units are interdigitated in one row.

Magic's extraction counts the metal4-over-metal3 overlap inside each MIM array on top of the MIM
device itself, about 4.4% of its capacitance. We read that as an artefact of the extraction: it
makes the extracted Re(Zpin) slightly pessimistic and the extracted kick slightly optimistic.

## Not yet done

signoff/pending lists every open item with its reason. In short: there is no real-number model,
no logic testbench around it and no flow run for the qualifier, two of the four planted faults
and the two whole-circuit sweeps are still to be built.
