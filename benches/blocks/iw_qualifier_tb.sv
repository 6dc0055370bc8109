// iw_qualifier self-checking testbench (Icarus or Verilator --timing)
`timescale 1ns / 10ps

module iw_qualifier_tb;

    localparam realtime HALF = 125.0;
    localparam int RELEASE_EDGE = 35;
    localparam realtime MIN_PHASE = 50.0;

    logic clkraw = 1'b0;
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

    int failures = 0;
    int checks = 0;
    int releases = 0;
    bit steady = 1'b0;

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %0t ns: %s", $realtime, what);
    endtask

    // raw clock
    always begin
        wait (steady);
        clkraw = 1'b1;
        #(HALF);
        clkraw = 1'b0;
        #(HALF);
    end

    task automatic pulse(input realtime low_before, input realtime high);
        #(low_before);
        clkraw = 1'b1;
        #(high);
        clkraw = 1'b0;
    endtask

    // slow, irregular and glitchy start-up edges
    task automatic start_up_burst();
        pulse(400, 300);
        pulse(250, 3);
        pulse(230, 220);
        pulse(180, 150);
        pulse(150, 60);
        pulse(40, 125);
        #(HALF);
    endtask

    // Run state as the checks see it: run_broken is set when EN and FIRE were not both high at
    // some time since the last CLKRAW rise, and edges counts rises since they both went high.
    wire run = en & fire;
    bit run_broken = 1'b1;
    int edges = 0;
    realtime last_raw_rise = 0;
    realtime last_clk_edge = 0;
    bit clk_seen = 1'b0;

    always @(negedge run) begin
        run_broken = 1'b1;
        edges = 0;
        #0.1;
        if (!clkraw && ready) fail("READY still high after run fell in a CLKRAW low phase");
    end

    bit broken_at_rise;
    bit broken_at_fall;

    always @(posedge clkraw) begin
        broken_at_rise = run_broken;
        last_raw_rise = $realtime;
        if (run) edges++;
        run_broken = !run;
        #0.1;
        checks++;
        if (broken_at_rise && clk) fail("CLK rose although run fell during the previous period");
        if (!broken_at_rise && edges < RELEASE_EDGE && clk) fail($sformatf("CLK released after %0d edges", edges));
        if (!broken_at_rise && edges >= RELEASE_EDGE && !clk) fail($sformatf("CLK still held after %0d edges", edges));
        if (ready !== clk) fail("READY differs from CLK in a CLKRAW high phase");
        if (clk && edges == RELEASE_EDGE) releases++;
    end

    always @(negedge clkraw) begin
        broken_at_fall = run_broken || !run;
        #0.1;
        if (broken_at_fall && ready) fail("READY still high in the CLKRAW low phase after run fell");
    end

    // CLK edges only with CLKRAW edges, and no short phase
    always @(clk) begin
        if ($isunknown(clk)) fail("CLK unknown");
        else begin
            if (clk && (!clkraw || $realtime != last_raw_rise)) fail("CLK rose away from a CLKRAW rise");
            if (!clk && clkraw) fail("CLK fell while CLKRAW is high");
            if (clk_seen && $realtime - last_clk_edge < MIN_PHASE)
                fail($sformatf("CLK phase of %0.1f ns", $realtime - last_clk_edge));
            last_clk_edge = $realtime;
            clk_seen = 1'b1;
        end
    end

    // READY rises with a released CLK edge and falls in a CLKRAW low phase
    always @(ready) begin
        if ($isunknown(ready)) fail("READY unknown");
        else if (ready && !(clk && $realtime == last_raw_rise)) fail("READY rose away from a CLK rise");
        else if (!ready && clkraw) fail("READY fell while CLKRAW is high");
    end

    // one disable and re-enable
    task automatic cycle(input realtime phase, input bit drop_en, input bit drop_fire);
        repeat (8) @(posedge clkraw);
        #(phase);
        if (drop_en) en = 1'b0;
        if (drop_fire) fire = 1'b0;
        #2000;
        if (!drop_fire) fire = 1'b0;
        en = 1'b1;
        #1003;
        fire = 1'b1;
        wait (ready);
    endtask

    initial begin
        // EN and FIRE come up unknown and are then driven low, so the flops see a reset edge
        // as they would after power-up rather than racing the simulator's time zero.
        #0.05;
        en = 1'b0;
        fire = 1'b0;

        // known outputs from the start
        #0.1;
        if (clk !== 1'b0 || ready !== 1'b0) fail("CLK or READY not low at time zero");

        // wake with chatter before FIRE
        #500;
        en = 1'b1;
        pulse(1500, 300);
        pulse(200, 20);
        #1500;
        fire = 1'b1;
        start_up_burst();
        steady = 1'b1;
        wait (ready);

        // EN and FIRE fall together across one whole CLKRAW period
        for (int phase = 0; phase < 250; phase += 5) cycle(phase + 0.5, 1'b1, 1'b1);

        // EN alone, then a brown-out with EN still high
        for (int phase = 0; phase < 250; phase += 25) cycle(phase + 0.5, 1'b1, 1'b0);
        for (int phase = 0; phase < 250; phase += 25) cycle(phase + 0.5, 1'b0, 1'b1);

        // power-down with the squarer stopped low, then a fresh start
        @(posedge clkraw);
        #20;
        en = 1'b0;
        fire = 1'b0;
        @(negedge clkraw);
        steady = 1'b0;
        #3000;
        if (clk !== 1'b0 || ready !== 1'b0) fail("CLK or READY not low in power-down");
        en = 1'b1;
        #3000;
        fire = 1'b1;
        start_up_burst();
        steady = 1'b1;
        wait (ready);
        repeat (4) @(posedge clkraw);

        if (releases != 1 + 50 + 10 + 10 + 1) fail($sformatf("%0d releases seen", releases));
        $display("releases = %0d", releases);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // watchdog
    initial begin
        #5ms;
        fail("watchdog");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
