// The qualifier holds CLK low while the oscillator starts, then passes CLKRAW through a
// latch clock gate. Once EN and FIRE are both high, and the reset release has been synchronised
// on CLKRAW, it counts 32 rising CLKRAW edges and opens the gate in the next CLKRAW low phase.
// EN or FIRE low clears the count at once, and the gate closes in the next CLKRAW low phase (at
// once if CLKRAW is already low), so CLK never carries a runt. READY rises with the first
// released CLK edge and falls as soon as the gate closes.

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
    logic             gate;
    logic             first_edge;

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
    always_latch begin
        if (!clkraw) gate = gate_enable;
    end

    assign clk = clkraw & gate;

    // ready flag
    always_ff @(posedge clkraw or negedge gate) begin
        if (!gate) first_edge <= 1'b0;
        else       first_edge <= 1'b1;
    end

    assign ready = gate & first_edge;

endmodule
