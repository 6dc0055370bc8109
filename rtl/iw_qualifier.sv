// The qualifier holds CLK low while the oscillator starts, then passes CLKRAW through the kit's
// clock-gating cell. Once EN and FIRE are both high, and the reset release has been synchronised
// on CLKRAW, it counts 32 rising CLKRAW edges and opens the gate in the next CLKRAW low phase.
// EN or FIRE low clears the count at once, and the gate closes in the next CLKRAW low phase (at
// once if CLKRAW is already low), so CLK never carries a runt. READY rises with the first
// released CLK edge and falls as soon as the gate closes.

`timescale 1ns / 1ps

module iw_qualifier #(
    parameter int unsigned EDGES = 32
) (
    input  logic clkraw,
    input  logic en,
    input  logic fire,
    output logic clk,
    output logic ready
);

    localparam int unsigned WIDTH = $clog2(EDGES + 1);

    logic             run;
    logic [1:0]       release_sync;
    logic [WIDTH-1:0] count;
    logic             counted;
    logic             gate_enable;
    logic             released;

    assign run = en & fire;

    // reset release
    always_ff @(posedge clkraw or negedge run) begin
        if (!run) release_sync <= 2'b00;
        else      release_sync <= {release_sync[0], 1'b1};
    end

    // edge count
    always_ff @(posedge clkraw or negedge run) begin
        if (!run)                                count <= '0;
        else if (release_sync[1] && !counted)    count <= count + 1'b1;
    end

    assign counted = (count == WIDTH'(EDGES));

    // Gate on run as well as on the count, so the gate enable is known (low) from time zero
    // while FIRE is low, even before any flop has been reset.
    assign gate_enable = run & counted;

    // clock gate
    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .GATE(gate_enable),
        .CLK (clkraw),
        .GCLK(clk)
    );

    // ready flag
    always_ff @(posedge clk or negedge run) begin
        if (!run) released <= 1'b0;
        else      released <= 1'b1;
    end

    // The flag clears as soon as run falls, and CLK holds READY up through a high phase that is
    // still running, so READY falls with the gate. The flag is gated on run too, so READY is
    // known (low) from time zero, before the flag's first reset edge.
    assign ready = (released & run) | clk;

endmodule
