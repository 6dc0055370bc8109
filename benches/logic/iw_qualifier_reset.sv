// Reset test of the qualifier in Icarus
`timescale 1ns / 1ps

module iw_qualifier_reset;

    localparam realtime HALF = 125.0;
    localparam realtime SAMPLE = 10.0;
    localparam realtime T_RESET = 20.0;

    // Every input, flop and latch starts unknown, as after power-up.
    logic clkraw;
    logic en;
    logic fire;
    logic clk;
    logic ready;

    iw_qualifier dut (
        .clkraw(clkraw),
        .en    (en),
        .fire  (fire),
        .clk   (clk),
        .ready (ready)
    );

    int unknowns = 0;
    bit armed = 1'b0;
    bit running = 1'b0;
    bit done = 1'b0;

    task automatic unknown(input string pin, input logic value);
        unknowns++;
        if (unknowns <= 20) $display("unknown %s = %b at %0.3f ns", pin, value, $realtime);
    endtask

    // outputs after reset: on every change and every 10 ns
    always @(clk) if (armed && $isunknown(clk)) unknown("CLK", clk);
    always @(ready) if (armed && $isunknown(ready)) unknown("READY", ready);

    initial begin
        #(T_RESET + 5.0);
        while (!done) begin
            if ($isunknown(clk)) unknown("CLK", clk);
            if ($isunknown(ready)) unknown("READY", ready);
            #(SAMPLE);
        end
    end

    // raw clock from the squarer, low while it is off
    always begin
        wait (running);
        clkraw = 1'b1;
        #(HALF);
        clkraw = 1'b0;
        #(HALF);
    end

    task automatic wait_ready(input realtime limit);
        fork
            wait (ready === 1'b1);
            #(limit);
        join_any
        disable fork;
        if (ready !== 1'b1) $fatal(1, "no READY within %0.0f ns", limit);
    endtask

    initial begin
        #1;
        $display("before reset: CLK = %b, READY = %b", clk, ready);

        // reset: EN and FIRE low, squarer output low
        #(T_RESET - 1.0);
        en = 1'b0;
        fire = 1'b0;
        clkraw = 1'b0;
        armed = 1'b1;

        // normal start
        #980;
        en = 1'b1;
        #4500;
        fire = 1'b1;
        #1000;
        running = 1'b1;
        wait_ready(12000);
        repeat (20) @(posedge clkraw);

        // disable inside a high phase, then a new start
        #40;
        en = 1'b0;
        #5000;
        fire = 1'b0;
        #1000;
        en = 1'b1;
        #4500;
        fire = 1'b1;
        wait_ready(12000);
        repeat (20) @(posedge clkraw);

        done = 1'b1;
        #(SAMPLE);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
