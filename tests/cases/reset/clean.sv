// Test case for the reset bench: the qualifier passed through unchanged
`timescale 1ns / 1ps

module iw_qualifier (
    input  logic clkraw,
    input  logic en,
    input  logic fire,
    output logic clk,
    output logic ready
);

    iw_qualifier_inner inner (.clkraw(clkraw), .en(en), .fire(fire), .clk(clk), .ready(ready));

endmodule
