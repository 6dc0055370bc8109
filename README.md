# Iriwake

Iriwake is a 4 MHz single-pin crystal oscillator hard macro in SKY130 (sky130A). It is the
housekeeping clock of an optical-link controller that sleeps between bursts, so it has to wake
quickly and draw almost nothing while asleep. The crystal sits between the pad XTAL and ground. A
one-transistor amplifier (M3, an nfet_01v8 source follower) and a differential-pair limiter give
the pin a negative resistance, a Schmitt-trigger start-up control fires the limiter tail as one
defined step, a comparator squares the signal, and a SystemVerilog qualifier releases a
glitch-free clock with READY.

```
 IREF ─►┌─────────┐ NB, PB
        │ iw_bias │──────────────┬───────────────┬──────────────┐
 EN ─┐  └─────────┘              │               │              │
     │  ┌────────────┐ FIRE, IPTAT               │              │
     ├─►│ iw_startup │──────►┌────────────┐  G  ┌────────┐      │
     │  │ reference, │  ENA  │ iw_limiter │────►│ iw_amp │◄────►XTAL ── crystal ── VSS
     │  │ trip, hold │──────►│ pair, R1,  │◄─D──│ M3, R2 │
     │  └────────────┘       │ RLS, Cc    │◄DREF│replica │
     │                       └────────────┘     └────────┘
     │                    D, DREF ──►┌────────────┐ CLKRAW ┌──────────────┐──► CLK
     │                               │ iw_squarer │───────►│ iw_qualifier │──► READY
     └──────────── EN, FIRE ─────────┴────────────┴───────►└──────────────┘
```

The core is iw_amp, iw_limiter, iw_startup and iw_bias. The leaf cells are xschem schematics,
everything above them is hand-written SPICE, and the qualifier runs inside the whole circuit
through ngspice's d_cosim with Verilator. The core is drawn in Magic, and the sign-off simulates
its extracted netlist (capacitance only) with the squarer and qualifier as schematic and RTL. See doc/datasheet.md for the design and doc/design_review.rst for the review
findings and what covers them.

## Results

Each figure is from `signoff run signoff/iriwake.toml` as `make test` runs it on this revision,
on the schematic (estimated wire loads, no layout). The limit is the specification's.

| Row | Limit | Typical | Slow | Fast | Bench |
|---|---|---|---|---|---|
| neg_res, Re(Zpin) at 4 MHz, 30 pF | at most -300 ohm | -530 | -427 | -497 | zpin |
| no_parasitic, kick residual | at most -40 dB | -139 (solver floor) | -139 | -139 | kick |
| wake_settled, first enable and re-enable | at most 25 us | 13.04 | 13.60 | 12.65 | wake |
| wake_ramp_1us | at most 25 us | 12.66 | 14.28 | 12.16 | ramp |
| wake_ramp_20us | at most 25 us | 11.38 | 11.80 | 11.14 | ramp |
| ramp_difference | at most 2 us | 1.28 | **2.48 (unmet)** | 1.02 | ramp |
| startup_once, FIRE edges per enable | exactly 1 | 1 | 1 | 1 | wake |
| peak_current, 50 ohm, 5 and 30 pF | at most 250 uA | 146 | 172 | 157 | drive |
| run_current | at most 500 uA, typical | 408 | | | wake |
| pd_current | at most 2 uA, fast | | | 0.71 | pd |
| function, CLK frequency | 3.7 to 4.1 MHz | 3.881 | 3.866 | 3.900 | wake |
| glitch_free, narrowest CLK phase | at least 50 ns | 119.6 | 115.6 | 124.8 | wake |
| duty (stretch), ten mismatch samples | 45 to 55% | 44.3 to 50.9 (two samples miss) | | | duty |
| run_current_low (stretch) | at most 300 uA | 408 (unmet) | | | wake |

The kick residual sits at the floor that the kick deck puts on a residual below 1 nV, which is
under the solver's tolerance.
CLK runs below 4 MHz because
the Q 50 bench resonator is pulled much further by the pin's reactance than a real crystal would
be. The open items, with their reasons, are in signoff/pending, which `make test` prints.

## Use

| Command | What it does |
|---|---|
| `make wake` | builds everything and runs the whole circuit from enable at the typical corner, then plots XTAL, D and CLK to doc/wake_typical.png (needs gnuplot) |
| `make test` | what CI runs: builds everything from source, runs the unit tests and the qualifier self-check, then `signoff run` on each configuration in signoff/, and prints signoff/pending |

Both commands first install the Debian packages that are missing (scripts/setup.sh, as root).
Other targets: `make layout` draws the core, `make doc/iw_core_layout.png` plots it, and
`make crossings` runs each block's shortest bench at the crossings of the specification's ranges
(outside CI, recorded in doc/crossings.md).

The project needs `signoff`, the sign-off tool installed on this machine, besides ngspice,
xschem, Magic, Netgen, KLayout (for the layout plot), Verilator, Icarus Verilog and Tcl. Only a run whose last line reads SIGNOFF PASS is signed
off. SIGNOFF OPEN means every failure is on the pending list, and it is not a sign-off.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem | the leaf cells' schematics and symbols, drawn by hand: the design's source |
| layout | one Magic script for each core cell, and iw_core.tcl, which places and wires them |
| spice | iw_core, iriwake, the qualifier's SPICE view and the bench resonator model |
| rtl | iw_qualifier.sv and its d_cosim wrapper |
| benches | the sign-off decks, their measurement script and block testbenches |
| signoff | configurations, the locked limits (an equal copy) and the pending list |
| tests | unit tests of the measurement scripts, and the planted faults (tests/faults) |
| scripts | the install step shared by CI and the README's commands |
| doc | datasheet, design review table, design failure notes, plots |
