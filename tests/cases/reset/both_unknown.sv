// Test case for the reset bench: READY floats from 16000 to 16100 ns and CLK is unknown from
// 17000 to 17050 ns, while the qualifier runs
`timescale 1ns / 1ps

module iw_qualifier (
    input  logic clkraw,
    input  logic en,
    input  logic fire,
    output logic clk,
    output logic ready
);

    logic inner_clk;
    logic inner_ready;
    logic floating = 1'b0;
    logic unknown = 1'b0;

    iw_qualifier_inner inner (.clkraw(clkraw), .en(en), .fire(fire), .clk(inner_clk), .ready(inner_ready));

    initial begin
        #16000;
        floating = 1'b1;
        #100;
        floating = 1'b0;
        #900;
        unknown = 1'b1;
        #50;
        unknown = 1'b0;
    end

    assign ready = floating ? 1'bz : inner_ready;
    assign clk = unknown ? 1'bx : inner_clk;

endmodule
