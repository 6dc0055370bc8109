// Test case for the reset bench: READY floats from 16000 to 16100 ns, while the qualifier runs
`timescale 1ns / 1ps

module iw_qualifier (
    input  logic clkraw,
    input  logic en,
    input  logic fire,
    output logic clk,
    output logic ready
);

    logic inner_ready;
    logic floating = 1'b0;

    iw_qualifier_inner inner (.clkraw(clkraw), .en(en), .fire(fire), .clk(clk), .ready(inner_ready));

    initial begin
        #16000;
        floating = 1'b1;
        #100;
        floating = 1'b0;
    end

    assign ready = floating ? 1'bz : inner_ready;

endmodule
