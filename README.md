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

Each figure is from `signoff run` as `make test` ran it in CI on a clean clone of revision
f31e214 (`.ci/run` took 1420 s on 8 cores, `make wake` included, and all four configurations
ended SIGNOFF PASS). The limit is the specification's, or the project's where the row is the
project's own. In the netlist column, "extracted" means the core's extracted layout (capacitance
only) with the squarer and the qualifier as schematic and RTL, "schematic" means every block
from its schematic with estimated wire loads, and "model from extracted" is the real-number model
with parameters from block runs of the extracted core. Mismatch rows give the worst of ten
fixed-seed samples, or their range where the row is a window.

| Row | Limit | Typical | Slow | Fast | Bench | Netlist |
|---|---|---|---|---|---|---|
| neg_res, Re(Zpin) at 4 MHz, 30 pF | at most -300 ohm | -627 | -548 | -557 | zpin | extracted |
| neg_res_mismatch | at most -300 ohm | -535 | -427 | -497 | zpin | extracted |
| no_parasitic, kick residual | at most -40 dB | -85 | -139 | -139 | kick | extracted |
| no_parasitic_mismatch | at most -40 dB | -81 | -139 | -139 | kick | extracted |
| ref_stability, reference loop phase margin | at least 45 deg | 63.6 | 55.9 | 68.5 | refloop | extracted |
| ref_startup, reference start-up | at most 2 us | 1.22 | 1.26 | 1.34 | refstart | extracted |
| wake_settled, first enable and re-enable | at most 25 us | 14.77 | 16.29 | 13.85 | wake | extracted |
| wake_mismatch | at most 25 us | 15.16 | 17.28 | 14.20 | wake | extracted |
| settle_margin, project row, XTAL settled to FIRE, ten samples | at least 1 us | 3.39 | 3.72 | 3.24 | wake | extracted |
| wake_ramp_1us | at most 25 us | 13.21 | 13.93 | 12.76 | ramp | extracted |
| wake_ramp_20us | at most 25 us | 13.06 | 13.80 | 12.86 | ramp | extracted |
| ramp_difference | at most 2 us | 0.15 | 0.13 | 0.10 | ramp | extracted |
| ramp_difference_mismatch | at most 2 us | 0.62 | 1.84 | 0.67 | ramp | extracted |
| startup_once and its mismatch twin, FIRE edges per enable | exactly 1 | 1 | 1 | 1 | wake | extracted |
| peak_current, 50 ohm, 5 and 30 pF | at most 250 uA | 145 | 179 | 176 | drive | extracted |
| run_current | at most 500 uA, typical | 433 |  |  | wake | extracted |
| pd_current | at most 2 uA, fast |  |  | 0.63 | pd | extracted |
| function, CLK frequency | 3.7 to 4.1 MHz | 3.890 | 3.874 | 3.908 | wake | extracted |
| function_mismatch | 3.7 to 4.1 MHz | 3.888 to 3.894 | 3.872 to 3.879 | 3.906 to 3.911 | wake | extracted |
| glitch_free, narrowest CLK phase | at least 50 ns | 126.6 | 126.1 | 125.7 | wake | extracted |
| glitch_free_mismatch | at least 50 ns | 123.0 | 120.6 | 123.1 | wake | extracted |
| model_agree, model against transistor wake-up, 30 pF | at most 15% | 0.5 | 1.3 | 0.5 | model | extracted |
| model_rise, project row, FIRE to 90% of the settled swing | at most 15% | 5.7 | 7.2 | 0.3 | model | extracted |
| model_swing, project row, settled D - DREF swing | at most 15% | 0.52 | 1.17 | 0.86 | model | extracted |
| model_start_30pf, project row, real crystal | at most 10 ms | 4.38 | 5.81 | 4.88 | model | model from extracted |
| model_start_5pf, project row, real crystal | at most 20 ms | 9.42 | 14.59 | 8.82 | model | model from extracted |
| logic_bench, failed checks around the model | 0 | 0 |  |  | logic | RTL, Icarus |
| logic_reset, unknown outputs after reset | 0 | 0 |  |  | reset | RTL, Icarus |
| flow_violations, routing, DRC and antenna | 0 | 0 |  |  | flow | routed |
| flow_design_rules, project row, max slew and capacitance | 0 | 0 |  |  | flow | routed |
| flow_setup_slow and flow_hold_slow (ss 100 C) | at least 0 ns |  | 72.763 and 0.646 |  | flow | routed |
| flow_setup_fast and flow_hold_fast (ff -40 C) | at least 0 ns |  |  | 74.136 and 0.194 | flow | routed |
| flow_setup_slow_cold and flow_hold_slow_cold, project rows (ss -40 C) | at least 0 ns |  | 72.447 and 0.657 |  | flow | routed |
| flow_setup_fast_hot and flow_hold_fast_hot, project rows (ff 100 C) | at least 0 ns |  |  | 74.175 and 0.208 | flow | routed |
| duty (stretch), ten mismatch samples at typical | 45 to 55% | 49.4 to 51.5 |  |  | duty | extracted |
| duty_corners (stretch), project row, ten mismatch samples at slow and at fast | 45 to 55% |  | 48.3 to 51.6 | 49.9 to 51.7 | duty | extracted |
| run_current_low (stretch) | at most 300 uA | 433 (unmet) |  |  | wake | extracted |
| core_neg_res, the core alone (signoff/iw_core.toml) | at most -300 ohm | -630 | -557 | -557 | core_zpin | extracted |
| trip_window, project row, ten samples | 1.51 to 1.59 V |  | 1.535 to 1.579 | 1.540 to 1.579 | trip | schematic |
| ramp_difference_cold, project row, -40 C | at most 2 us | tt: 0.84 (1.62 V), 0.79 (1.98 V) | ss 1.98 V: 0.64 | ff: 0.49 (1.62 V), 0.45 (1.98 V) | ramp | schematic |
| pd_after_run_slow, project row | at most 2 uA |  | 0.009 |  | pd | schematic |
| fire_open_slow, project row, FIRE after 1.62 V, no resonator, both ramps | at most 10 us |  | 3.08 to 4.00 |  | fire_open | schematic |
| kick_caplow, project row, ss -40 C, res high, cap low | at most -40 dB |  | -139 |  | kick | schematic |
| neg_res_caplow, project row, same corner | at most -300 ohm |  | -675 |  | zpin | schematic |
| model_start_caplow, project row, same corner, real crystal, 30 pF | at most 10 ms |  | 4.08 |  | model | model from schematic |

The planted faults (tests/faults) were each caught in that run: the limiter tail's missing via by
the core's LVS, Cc on the twin resistor by kick_caplow, the wide R1 by the model's
model_start_caplow and by neg_res_caplow, and the short count by logic_bench. The slow flow corner
is ss at 100 C and the fast ff at -40 C, and the cold ss and hot ff rows read the kit's other two
libraries (doc/qualifier.md). signoff/pending holds one open item, spec-check-cpu: the spec
check of signoff/iriwake.toml costs more CPU time than the 110 CPU-minutes it aims at
(doc/benchmark.md). The stretch row run_current_low is unmet and printed, as a stretch row is.
The duty stretch rows are met at every corner under mismatch.

The real-number model (model/iw_xo.sv), its agreement with the transistors where growth and
limiting decide, and its real-crystal start-up are described in doc/model.md, and the qualifier,
its testbench and its flow in doc/qualifier.md. A kick residual of -139 dB is the floor that the
kick deck puts on a residual below 1 nV, under the solver's tolerance; where it reads -81 to
-85 dB (typical) the pin has a residual of some microvolts. CLK runs below 4 MHz because the Q 50 bench
resonator is pulled much further by the pin's reactance than a real crystal would be. The hold
starts only once XTAL has reached its level (the interlock), so FIRE always finds a settled pin,
at least 3.2 us after it settled in every sample. The crossings of the specification's ranges are
recorded in doc/crossings.md, the whole-circuit sweeps of the enable and of a supply dip in
doc/sweeps.md, and the cost of the sign-off per bench in doc/benchmark.md. Open items, with
their reasons, go in signoff/pending, which `make test` prints.

## Use

| Command | What it does |
|---|---|
| `make wake` | builds everything and runs the whole circuit from enable at the typical corner, then plots XTAL, D, CLK and READY to doc/wake_typical.png (needs gnuplot) |
| `make test` | what CI runs: builds everything from source, runs the unit tests and the qualifier self-check, then `signoff run` on each configuration in signoff/ side by side, with each run's CPU time, and prints signoff/pending |

Both commands first install the Debian packages that are missing (scripts/setup.sh, as root).
Other targets: `make layout` draws the core, `make doc/iw_core_layout.png` plots it, and
`make crossings` runs each block's shortest bench at the crossings of the specification's ranges
(outside CI, recorded in doc/crossings.md). `make sweep-enable-gap` and `make sweep-disable-phase`
run the whole circuit over EN-low gaps from 50 ns to 10 us and over 16 EN-fall phases of one
clock period, and `make sweep-supply-dip` through a 150 mV supply dip at five corners (outside
CI, recorded in doc/sweeps.md). `make projection` runs the model bench at the three corners and
plots the real crystal's envelopes at 5 and 30 pF to doc/real_crystal.png (the plot is outside
CI, the figures are printed in CI too, recorded in doc/model.md). `make logic-model` rewrites the
logic bench's model parameters from a model-bench run at typical. `make flow` runs the qualifier
through the kit's OpenROAD flow alone.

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
