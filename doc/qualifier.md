# Qualifier

The qualifier (rtl/iw_qualifier.sv) keeps CLK low while the oscillator starts and then passes
CLKRAW through the kit's clock-gating cell, sky130_fd_sc_hd__dlclkp_1, which is instantiated in
the RTL. Once EN and FIRE are both high, their release is synchronised on CLKRAW by two flops, and
32 rising CLKRAW edges are counted. The gate enable then goes high in the CLKRAW low phase, and
the cell's latch passes it, so CLK rises with the 35th CLKRAW rise after EN and FIRE. EN or FIRE
low clears the count at once, and the gate closes in the next CLKRAW low phase, or at once when
CLKRAW is already low. A CLK phase is therefore always a whole CLKRAW phase.

READY is a flag set by the first rising edge of CLK and cleared by EN or FIRE low, ORed with CLK.
It rises with the first released CLK edge. When EN or FIRE falls in a CLKRAW high phase, CLK
holds READY up until CLKRAW falls, so READY falls together with the gate and never while CLK is
still high.

| Port | Direction | Notes |
|---|---|---|
| CLKRAW | in | the squarer's output, about 3.9 MHz, low while the squarer is off |
| EN | in | the macro's enable, asynchronous to CLKRAW |
| FIRE | in | from the start-up control, asynchronous to CLKRAW |
| CLK | out | CLKRAW through the clock gate, low until released |
| READY | out | high from the first released CLK edge until the gate closes |

The design has 9 flops (2 for the synchroniser, 6 for the count and 1 for the READY flag) and the
clock gate, which is its only latch. In simulation the cell is the kit's own functional Verilog
view (primitives.v and sky130_fd_sc_hd.v, compiled with FUNCTIONAL defined), in Icarus and in
Verilator for d_cosim.

## Verification

Each figure below is from the CI run of revision 63e1d1d (`make test` on a clean clone, Icarus
13.0), where the logic bench still ran the model on its own default parameters.

The logic bench now runs the model with the parameters in benches/logic/model_typical.svh. That
table is written by benches/logic/model_parameters.tcl (`make logic-model`) from a model-bench run
at the typical corner on the extracted core (the bench resonator at 30 pF), and says so in its
first line. The committed table is from the typical model-bench run of revision a9fbc8d. With it,
`tclsh benches/icarus.tcl logic` gave failures = 0, and the same command on a copy with
tests/faults/qualifier_count_short.patch applied gave failures = 80. Rerun `make logic-model` and
commit the table whenever the start-up control or the core changes the model's parameters.

| Bench | What it runs | Result |
|---|---|---|
| logic | the RTL driven by the real-number model's CLKRAW and FIRE (model/iw_xo.sv), 88 disables and glitches, each followed by a wake-up | failures = 0 |
| reset | every flop unknown, EN and FIRE low, then a wake-up, a disable and a second wake-up; outputs sampled every 10 ns and on every change | unknowns = 0 |
| qualifier-check (make) | the block testbench with a hand-made CLKRAW, chatter before FIRE and glitchy start-up edges | failures = 0 |

The logic testbench checks that CLK rises first on exactly the 35th CLKRAW rise after EN and
FIRE, that READY rises with it and equals CLK just after every CLKRAW rise, that CLK moves only
with a CLKRAW edge, and that no CLK phase and no READY pulse is shorter than 50 ns. The sweeps are
the following:

- EN falls at 16 points of one clock period (steps of 16 ns), and 0.1, 0.3, 1, 2 and 4 ns before and after each CLKRAW edge.
- EN stays low for 50 ns, 100 ns, 200 ns, 500 ns, 1 us, 2 us, 5 us and 10 us, falling in a high phase and in a low phase.
- EN and FIRE glitch low for 1, 5, 20, 60, 120 and 200 ns, in a high phase, in a low phase and across a CLKRAW rise.

FIRE glitches are cut into the wire between the model and the qualifier. The planted fault
tests/faults/qualifier_count_short.patch (one count short) gave failures = 80 when the logic bench
ran on a patched copy with `signoff sim`, with every wake-up released on the 34th edge, and the
faults check of the CI run caught it.

In the same run the whole-circuit wake bench at typical (extracted core, RTL through d_cosim)
gave t_ready_us of 13.97 and 13.41, min_pulse_ns = 121.24 and clk_mhz = 3.8955 with this RTL.

## Layout flow

flow/flow.tcl runs the kit's stock ORFS flow for sky130hd on iw_qualifier out of tree, to the
final views and KLayout DRC, and then reads the worst setup and hold slack at each corner from
6_final.odb, 6_final.sdc and 6_final.spef in OpenROAD. The slow corner is ss at 100 C and 1.60 V
and the fast corner ff at -40 C and 1.95 V, and the flow repairs at those two. The script also
reads the slack with the cold ss (-40 C, 1.60 V) and hot ff (100 C, 1.95 V) files, nearest the
analog sign-off's own slow and fast corners, and prints it without a row. The SDC's 5% derate
applies at all four. The script fails when the clock gate is not the one dlclkp_1 or when any
other latch is in the final netlist.

| Constraint | Value |
|---|---|
| CLKRAW | 250 ns period (4 MHz), 0.5 ns edges, propagated |
| EN, FIRE | 50 ns input delay (a fifth of the period), setup and recovery only |
| CLK, READY | 50 ns output delay, 0.1 pF load |
| transition | 1.0 ns at most |
| derate | 0.95 early, 1.05 late |

EN and FIRE are not related to CLKRAW. Their release is synchronised, and they reach the clock
gate through its latch in the low phase, so hold and removal from them are not timed. Note that
an EN or FIRE edge within the latch's setup window of a CLKRAW rise is still a metastability
hazard for the gate, which no timing check can cover.

The flow bench in the same CI run (61 cells, 748 um2 on a 60 x 60 um die, about 80 s on two
threads when run alone) gave the following.

| Figure | Slow | Fast | Cold ss (-40 C, 1.60 V) | Hot ff (100 C, 1.95 V) |
|---|---|---|---|---|
| worst setup slack | 72.763 ns | 74.136 ns | 72.447 ns | 74.175 ns |
| worst hold slack | 0.646 ns | 0.194 ns | 0.657 ns | 0.208 ns |

Routing, antenna and DRC violations were 0, 0 and 0 (violations = 0), and no slew or load
limit was broken at any of the four. The worst setup path is READY to the host, launched by the
CLKRAW fall through the clock gate. The worst hold path is the synchroniser's second flop at
the fast corner.
