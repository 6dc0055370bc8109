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

Each figure is from `signoff run` as `make test` ran it in CI on a clean clone (the model, reset and neg_res_caplow rows from the run of the model's revision, the others from the earlier run of this table)
(`make test` took 1724 s on 8 cores). The limit is the specification's, or the project's where
the row is the project's own. In the netlist column, "extracted" means the core's extracted
layout (capacitance only) with the squarer and the qualifier as schematic and RTL, and
"schematic" means every block from its schematic with estimated wire loads. Mismatch rows give
the worst of ten fixed-seed samples.

| Row | Limit | Typical | Slow | Fast | Bench | Netlist |
|---|---|---|---|---|---|---|
| neg_res, Re(Zpin) at 4 MHz, 30 pF | at most -300 ohm | -627 | -553 | -555 | zpin | extracted |
| neg_res_mismatch | at most -300 ohm | -568 | -472 | -515 | zpin | extracted |
| no_parasitic, kick residual | at most -40 dB | -87 | -139 | -139 | kick | extracted |
| no_parasitic_mismatch | at most -40 dB | -87 | -99 | -99 | kick | extracted |
| ref_stability, reference loop phase margin | at least 45 deg | 64.2 | 56.6 | 69.1 | refloop | extracted |
| ref_startup, reference start-up | at most 2 us | 1.18 | 1.18 | 1.30 | refstart | extracted |
| wake_settled, first enable and re-enable | at most 25 us | 13.85 | 14.95 | 12.93 | wake | extracted |
| wake_mismatch | at most 25 us | 14.26 | 16.54 | 13.31 | wake | extracted |
| wake_ramp_1us | at most 25 us | 12.92 | 13.92 | 12.72 | ramp | extracted |
| wake_ramp_20us | at most 25 us | 12.75 | 13.49 | 12.39 | ramp | extracted |
| ramp_difference | at most 2 us | 0.17 | 0.42 | 0.33 | ramp | extracted |
| ramp_difference_mismatch | at most 2 us | 0.65 | 1.30 | 0.57 | ramp | extracted |
| startup_once and its mismatch twin, FIRE edges per enable | exactly 1 | 1 | 1 | 1 | wake | extracted |
| peak_current, 50 ohm, 5 and 30 pF | at most 250 uA | 139 | 95 | 170 | drive | extracted |
| run_current | at most 500 uA, typical | 422 | | | wake | extracted |
| pd_current | at most 2 uA, fast | | | 0.75 | pd | extracted |
| function, CLK frequency | 3.7 to 4.1 MHz | 3.895 | 3.880 | 3.913 | wake | extracted |
| function_mismatch | 3.7 to 4.1 MHz | 3.891 to 3.903 | 3.873 to 3.889 | 3.909 to 3.919 | wake | extracted |
| glitch_free, narrowest CLK phase | at least 50 ns | 119.3 | 115.5 | 125.0 | wake | extracted |
| glitch_free_mismatch | at least 50 ns | 116.2 | 109.0 | 120.5 | wake | extracted |
| model_agree, model against transistor wake-up, 30 pF | at most 15% | 2.3 | 5.0 | 2.5 | model | extracted |
| logic_reset, unknown outputs after reset | 0 | 0 | | | reset | RTL, Icarus |
| duty (stretch), ten mismatch samples | 45 to 55% | 46.6 to 49.2 | | | duty | extracted |
| run_current_low (stretch) | at most 300 uA | 422 (unmet) | | | wake | extracted |
| core_neg_res, the core alone (signoff/iw_core.toml) | at most -300 ohm | -632 | -558 | -555 | core_zpin | extracted |
| trip_window, project row, ten samples | 1.51 to 1.59 V | | 1.535 to 1.579 | 1.540 to 1.579 | trip | schematic |
| ramp_difference_cold, project row, -40 C | at most 2 us | tt: 0.75 (1.62 V), 0.69 (1.98 V) | ss 1.98 V: 0.80 | ff: 0.65 (1.62 V), 0.84 (1.98 V) | ramp | schematic |
| pd_after_run_slow, project row | at most 2 uA | | 0.008 | | pd | schematic |
| kick_caplow, project row, ss -40 C, res high, cap low | at most -40 dB | | -139 | | kick | schematic |
| neg_res_caplow, project row, same corner | at most -300 ohm | | -674 | | zpin | schematic |

The real-number model (model/iw_xo.sv), its agreement with the transistors and its real-crystal
projection are described in doc/model.md, and the qualifier, its testbench and its flow in
doc/qualifier.md. The kick residual
of -139 dB is the floor that the kick deck puts on a residual below 1 nV, under the solver's
tolerance; where it reads -87 to -99 dB the pin has a residual of some microvolts. CLK runs below
4 MHz because the Q 50 bench resonator is pulled much further by the pin's reactance than a real
crystal would be. The crossings of the specification's ranges are recorded in doc/crossings.md.
The open items, with their reasons, are in signoff/pending, which `make test` prints.

## Use

| Command | What it does |
|---|---|
| `make wake` | builds everything and runs the whole circuit from enable at the typical corner, then plots XTAL, D, CLK and READY to doc/wake_typical.png (needs gnuplot) |
| `make test` | what CI runs: builds everything from source, runs the unit tests and the qualifier self-check, then `signoff run` on each configuration in signoff/, and prints signoff/pending |

Both commands first install the Debian packages that are missing (scripts/setup.sh, as root).
Other targets: `make layout` draws the core, `make doc/iw_core_layout.png` plots it, and
`make crossings` runs each block's shortest bench at the crossings of the specification's ranges
(outside CI, recorded in doc/crossings.md). `make sweep-enable-gap` and `make sweep-disable-phase`
run the whole circuit over EN-low gaps from 50 ns to 10 us and over 16 EN-fall phases of one
clock period (outside CI, recorded in doc/sweeps.md). `make projection` runs the model bench with
the real crystal at 5 and 30 pF at the three corners and plots the envelopes to
doc/real_crystal.png (outside CI, recorded in doc/model.md). `make flow` runs the qualifier through
the kit's OpenROAD flow alone.

The project needs `signoff`, the sign-off tool installed on this machine, besides ngspice,
xschem, Magic, Netgen, KLayout, Verilator, Icarus Verilog, Tcl, gnuplot, and for the qualifier's
flow OpenROAD, Yosys and the OpenROAD flow scripts (ORFS) with their sky130hd platform, found
through FLOW_HOME (default /opt/orfs/flow in CI). Only a run whose last line reads SIGNOFF PASS is
signed off. SIGNOFF OPEN means every failure is on the pending list, and it is not a sign-off.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem | the leaf cells' schematics and symbols, drawn by hand: the design's source |
| layout | one Magic script for each core cell, and iw_core.tcl, which places and wires them |
| spice | iw_core, iriwake, the qualifier's SPICE view and the bench resonator model |
| rtl | iw_qualifier.sv and its d_cosim wrapper |
| model | iw_xo.sv, the real-number model of the core and squarer with a crystal |
| flow | the qualifier's ORFS configuration, SDC, flow script and its report readers |
| benches | the sign-off decks, their measurement script, block testbenches, the model bench (benches/model), the qualifier's logic testbench (benches/logic) and the sweeps (benches/sweeps) |
| signoff | configurations, the locked limits (an equal copy) and the pending list |
| tests | unit tests of the measurement scripts, and the planted faults (tests/faults) |
| scripts | the install step shared by CI and the README's commands |
| doc | datasheet, design review table, design failure notes, plots |
