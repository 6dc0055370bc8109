# iw_qualifier timing
set clk_period 250.0

create_clock -name clkraw -period $clk_period [get_ports clkraw]
set_input_transition 0.5 [get_ports clkraw]
set_propagated_clock [all_clocks]

# 5% derate on every delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# EN and FIRE
# Both come from the analog core with no relation to CLKRAW. Their release is synchronised on
# CLKRAW, and they reach the clock gate through its latch, which takes them in the low phase, so
# we time their setup and recovery with a fifth of the period for the core's slow edges and the
# wire, and leave out hold and removal, which have no meaning for them.
set_input_delay -clock clkraw -max [expr {0.2 * $clk_period}] [get_ports {en fire}]
set_input_delay -clock clkraw -min 0.0 [get_ports {en fire}]
set_input_transition 0.5 [get_ports {en fire}]
set_false_path -hold -from [get_ports {en fire}]

# CLK and READY to the host
set_output_delay -clock clkraw -max [expr {0.2 * $clk_period}] [get_ports {clk ready}]
set_output_delay -clock clkraw -min 0.0 [get_ports {clk ready}]
set_load 0.1 [get_ports {clk ready}]

# Edges into 0.1 pF stay well inside the slow library's 1.5 ns limit.
set_max_transition 1.0 [current_design]
