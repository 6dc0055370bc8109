# iw_squarer: leakage of the output driver with EN low

The off testbench (benches/blocks/iw_squarer_off.sp, schematic, fast corner) read 0.21 uA with EN
low. An operating-point listing showed 97 nA in the minimum-length pfet of the CLKRAW driver, which
is off with its gate at VDD, and about 30 to 40 nA in the load mirror pfets.

We lengthened the driver pfet to L=0.25, which brought the figure to 0.10 uA. Widening the load
and mirror pfets to W=24 for matching later raised it to 0.20 uA again, and that is where it
stands. It is about a tenth of the power-down budget.
