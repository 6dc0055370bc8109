# Qualifier: READY unknown until the first reset edge

With the clock gate moved into the kit's dlclkp_1, READY was first the READY flag ORed with CLK.
In the Icarus block testbench (benches/blocks/iw_qualifier_tb.sv) READY was unknown from the
rise of FIRE on, and 35 checks failed. EN and FIRE started low from their declarations, so the
flag's asynchronous reset never saw a falling edge and the flag kept its unknown start value. In
silicon the reset is held by the level and the flag is low.

The flag is now gated with EN and FIRE as well (READY = flag and EN and FIRE, or CLK), so READY is
low whenever they are, before any reset edge. The block testbench now drives EN and FIRE from
unknown to low at 50 ps, as power-up does, and it passes with no failure.
