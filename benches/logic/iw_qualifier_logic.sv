// Qualifier RTL driven by the real-number model's CLKRAW and FIRE, self-checking
`timescale 1ns / 1ps

module iw_qualifier_logic;

    // 2 synchronising edges and 32 counted ones, then CLK rises with the next
    localparam int RELEASE_EDGE = 2 + 32 + 1;
    localparam realtime MIN_PHASE = 50.0;
    localparam realtime CHECK_DELAY = 0.05;
    localparam realtime READY_LIMIT = 40000.0;
    localparam realtime OFF_TIME = 3000.0;
    localparam int SHOWN = 50;

    // the model's parameters from a model-bench run at the typical corner
    `include "model_typical.svh"

    real  vdd = VDD;
    real  amplitude;
    real  swing;
    logic en;
    logic model_fire;
    logic fire_cut = 1'b0;
    logic fire;
    logic clkraw;
    logic clk;
    logic ready;

    iw_xo #(
        .RS_OHM(RS_OHM), .L_EFF_H(L_EFF_H), .FREQ_HZ(FREQ_HZ),
        .RE_ZPIN_OHM(RE_ZPIN_OHM), .RE_LIMITER_OHM(RE_LIMITER_OHM), .D_PER_A_OHM(D_PER_A_OHM), .KNEE_V(KNEE_V),
        .START_US(START_US), .TRIP_RISE_V(TRIP_RISE_V), .TRIP_FALL_V(TRIP_FALL_V),
        .HOLD_US(HOLD_US), .KICK_US(KICK_US), .KICK_A(KICK_A),
        .WIDE_RISE_V(WIDE_RISE_V), .WIDE_FALL_V(WIDE_FALL_V),
        .NARROW_RISE_V(NARROW_RISE_V), .NARROW_FALL_V(NARROW_FALL_V)
    ) model (
        .vdd(vdd), .en(en), .ready(ready), .fire(model_fire), .clkraw(clkraw),
        .amplitude(amplitude), .swing(swing)
    );

    // FIRE glitches are cut into the wire between the model and the qualifier
    assign fire = model_fire & !fire_cut;

    iw_qualifier qualifier (.clkraw(clkraw), .en(en), .fire(fire), .clk(clk), .ready(ready));

    int failures = 0;
    string sweep = "power-up";

    task automatic fail(input string what);
        failures++;
        if (failures <= SHOWN) $display("FAIL at %0.3f ns (%s): %s", $realtime, sweep, what);
    endtask

    task automatic report();
        if (failures > SHOWN) $display("%0d more failures not shown", failures - SHOWN);
        $display("failures = %0d", failures);
        $finish;
    endtask

    // Run state as the checks see it: edges counts CLKRAW rises since EN and FIRE both went
    // high, opened is set by the first CLK rise since then, and broken is set when EN or FIRE
    // was low at some time since the last CLKRAW rise.
    wire run = en & fire;
    int edges = 0;
    bit opened = 1'b0;
    bit broken = 1'b1;
    bit armed = 1'b0;
    realtime last_rise = 0.0;
    realtime last_fall = 0.0;
    realtime period = 0.0;
    realtime high = 0.0;

    always @(negedge run) begin
        edges = 0;
        opened = 1'b0;
        broken = 1'b1;
        #(CHECK_DELAY);
        if (armed && !clkraw && (clk || ready)) fail("CLK or READY still high after EN or FIRE fell in a CLKRAW low phase");
    end

    bit broken_at_rise;
    bit broken_at_fall;

    always @(posedge clkraw) begin
        period = $realtime - last_rise;
        last_rise = $realtime;
        broken_at_rise = broken;
        if (run) edges++;
        broken = !run;
        #(CHECK_DELAY);
        if (clk === 1'b1) begin
            if (broken_at_rise) fail("CLK rose although EN or FIRE fell since the previous CLKRAW rise");
            else if (!opened && edges != RELEASE_EDGE)
                fail($sformatf("CLK released on CLKRAW rise %0d after EN and FIRE, expected %0d", edges, RELEASE_EDGE));
            opened = 1'b1;
        end else if (!broken_at_rise && edges >= RELEASE_EDGE) begin
            fail($sformatf("CLK still held on CLKRAW rise %0d after EN and FIRE", edges));
        end
        if (armed && ready !== clk) fail("READY differs from CLK just after a CLKRAW rise");
    end

    always @(negedge clkraw) begin
        high = $realtime - last_rise;
        last_fall = $realtime;
        broken_at_fall = broken || !run;
        #(CHECK_DELAY);
        if (broken_at_fall && ready) fail("READY still high in the CLKRAW low phase after EN or FIRE fell");
    end

    // CLK edges only with CLKRAW edges, and no short phase
    realtime last_clk_edge = 0.0;
    bit clk_seen = 1'b0;

    always @(clk) begin
        if (!armed) begin
        end else if ($isunknown(clk)) begin
            fail("CLK unknown");
        end else begin
            if (clk && (!clkraw || $realtime != last_rise)) fail("CLK rose away from a CLKRAW rise");
            if (!clk && clkraw) fail("CLK fell while CLKRAW is high");
            if (clk_seen && $realtime - last_clk_edge < MIN_PHASE)
                fail($sformatf("CLK %s phase of %0.3f ns", clk ? "low" : "high", $realtime - last_clk_edge));
            last_clk_edge = $realtime;
            clk_seen = 1'b1;
        end
    end

    // READY rises with a CLK rise, falls in a CLKRAW low phase, and never glitches
    realtime last_ready_edge = 0.0;

    always @(ready) begin
        if (!armed) begin
        end else if ($isunknown(ready)) begin
            fail("READY unknown");
        end else begin
            if (ready && !(clk && $realtime == last_rise)) fail("READY rose away from a CLK rise");
            if (!ready && clkraw) fail("READY fell while CLKRAW is high");
            if ($realtime - last_ready_edge < MIN_PHASE)
                fail($sformatf("READY %s pulse of %0.3f ns", ready ? "low" : "high", $realtime - last_ready_edge));
            last_ready_edge = $realtime;
        end
    end

    task automatic wait_ready();
        fork
            wait (ready === 1'b1);
            #(READY_LIMIT);
        join_any
        disable fork;
        if (ready !== 1'b1) begin
            fail($sformatf("no READY within %0.0f ns", READY_LIMIT));
            report();
        end
    endtask

    // a few running periods, so that period and high are those of the running clock
    task automatic settle();
        wait_ready();
        repeat (4) @(posedge clkraw);
    endtask

    // EN falls at a delay after a CLKRAW rise or fall, stays low for a time, and rises again
    task automatic enable_gap(input bit after_fall, input realtime delay, input realtime off);
        settle();
        if (after_fall) @(negedge clkraw);
        else            @(posedge clkraw);
        #(delay);
        en = 1'b0;
        #(off);
        en = 1'b1;
        wait_ready();
    endtask

    // EN or FIRE low for less than a period
    task automatic glitch(input bit on_fire, input bit after_fall, input realtime delay, input realtime width);
        settle();
        if (after_fall) @(negedge clkraw);
        else            @(posedge clkraw);
        #(delay);
        if (on_fire) fire_cut = 1'b1;
        else         en = 1'b0;
        #(width);
        fire_cut = 1'b0;
        en = 1'b1;
        wait_ready();
    endtask

    realtime near[] = '{0.1, 0.3, 1.0, 2.0, 4.0};
    realtime gaps[] = '{50.0, 100.0, 200.0, 500.0, 1000.0, 2000.0, 5000.0, 10000.0};
    realtime widths[] = '{1.0, 5.0, 20.0, 60.0, 120.0, 200.0};
    int points = 0;

    initial begin
        // power-up: EN unknown, then low, so that every flop sees its reset edge
        #1;
        en = 1'b0;
        #1;
        armed = 1'b1;
        if (clk !== 1'b0 || ready !== 1'b0) fail("CLK or READY not low after EN fell at power-up");

        // first wake-up
        #1000;
        en = 1'b1;
        wait_ready();

        // EN fall across one clock period: 16 steps, then close to each CLKRAW edge
        sweep = "EN fall over a period";
        for (int step = 0; step < 16; step++) begin
            settle();
            enable_gap(1'b0, step * period / 16.0 + 0.37, OFF_TIME);
            points++;
        end
        foreach (near[k]) begin
            settle();
            enable_gap(1'b0, near[k], OFF_TIME);
            settle();
            enable_gap(1'b0, period - near[k], OFF_TIME);
            settle();
            enable_gap(1'b1, near[k], OFF_TIME);
            settle();
            enable_gap(1'b0, high - near[k], OFF_TIME);
            points += 4;
        end

        // EN low from 50 ns to 10 us, falling in a high phase and in a low phase
        sweep = "EN low gap";
        foreach (gaps[k]) begin
            enable_gap(1'b0, 30.0, gaps[k]);
            enable_gap(1'b1, 30.0, gaps[k]);
            points += 2;
        end

        // EN and FIRE glitches shorter than a period: in a high phase, in a low phase, across a rise
        sweep = "EN glitch";
        foreach (widths[k]) begin
            glitch(1'b0, 1'b0, 20.0, widths[k]);
            glitch(1'b0, 1'b1, 20.0, widths[k]);
            settle();
            glitch(1'b0, 1'b0, period - widths[k] / 2.0, widths[k]);
            points += 3;
        end
        sweep = "FIRE glitch";
        foreach (widths[k]) begin
            glitch(1'b1, 1'b0, 20.0, widths[k]);
            glitch(1'b1, 1'b1, 20.0, widths[k]);
            settle();
            glitch(1'b1, 1'b0, period - widths[k] / 2.0, widths[k]);
            points += 3;
        end

        sweep = "end";
        repeat (8) @(posedge clkraw);
        $display("%0d disables and glitches, each followed by a new wake-up, in %0.1f us", points, $realtime / 1000.0);
        report();
    end

    // watchdog
    initial begin
        #10ms;
        $fatal(1, "watchdog: the sequence did not end");
    end

endmodule
