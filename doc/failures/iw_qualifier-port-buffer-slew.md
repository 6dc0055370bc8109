# Qualifier: slow edges on CLK and READY after the flow

The first run of the stock flow buffered every port with sky130_fd_sc_hd__clkdlybuf4s15_1, a
delay cell, and CLK and READY into 0.1 pF had 1.51 ns edges at the slow corner, at the slow
library's limit and over the 1.0 ns that our SDC asks for. The resizer left those buffers alone
because CLK and READY carry the clock.

The flow now buffers the ports with sky130_fd_sc_hd__buf_4 (BUFFER_PORTS_ARGS in
flow/config.mk), and flow/slack.tcl reads no slew or load violation at either corner.
