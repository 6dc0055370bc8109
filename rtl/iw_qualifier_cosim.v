// d_cosim wrapper with one input and one output vector
`timescale 1ns / 1ps
`include "iw_qualifier.sv"

module iw_qualifier_cosim (
    input  [2:0] in,
    output [1:0] out
);

    // in = {FIRE, EN, CLKRAW}, out = {READY, CLK}
    iw_qualifier qualifier (
        .clkraw(in[0]),
        .en    (in[1]),
        .fire  (in[2]),
        .clk   (out[0]),
        .ready (out[1])
    );

endmodule
