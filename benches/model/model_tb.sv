`timescale 1ns / 1ps

// Wake-up of the real-number model with the qualifier RTL, settled supply
module model_tb;

    parameter real VDD = 1.8;
    parameter real EN_US = 1.0;
    parameter real STOP_US = 30.0;
    parameter real LOG_NS = 20.0;
    parameter real SETTLE_US = 5.0;

    parameter real RS_OHM = 100.0;
    parameter real L_EFF_H = 199.0e-6;
    parameter real FREQ_HZ = 3.895e6;
    parameter real RE_ZPIN_OHM = -627.0;
    parameter real RE_LIMITER_OHM = -800.0;
    parameter real D_PER_A_OHM = 2000.0;
    parameter real KNEE_V = 0.025;
    parameter real START_US = 1.2;
    parameter real TRIP_RISE_V = 1.555;
    parameter real TRIP_FALL_V = 1.45;
    parameter real HOLD_US = 3.5;
    parameter real KICK_US = 0.4;
    parameter real KICK_A = 30.0e-6;
    parameter real WIDE_RISE_V = 0.020;
    parameter real WIDE_FALL_V = -0.020;
    parameter real NARROW_RISE_V = 0.005;
    parameter real NARROW_FALL_V = -0.005;

    real  vdd;
    real  amplitude;
    real  swing;
    logic en;
    logic fire;
    logic clkraw;
    logic clk;
    logic ready;
    integer log_file;
    integer edges;

    iw_xo #(
        .RS_OHM(RS_OHM), .L_EFF_H(L_EFF_H), .FREQ_HZ(FREQ_HZ),
        .RE_ZPIN_OHM(RE_ZPIN_OHM), .RE_LIMITER_OHM(RE_LIMITER_OHM), .D_PER_A_OHM(D_PER_A_OHM), .KNEE_V(KNEE_V),
        .START_US(START_US), .TRIP_RISE_V(TRIP_RISE_V), .TRIP_FALL_V(TRIP_FALL_V),
        .HOLD_US(HOLD_US), .KICK_US(KICK_US), .KICK_A(KICK_A),
        .WIDE_RISE_V(WIDE_RISE_V), .WIDE_FALL_V(WIDE_FALL_V),
        .NARROW_RISE_V(NARROW_RISE_V), .NARROW_FALL_V(NARROW_FALL_V)
    ) model (
        .vdd(vdd), .en(en), .ready(ready), .fire(fire), .clkraw(clkraw),
        .amplitude(amplitude), .swing(swing)
    );

    iw_qualifier qualifier (.clkraw(clkraw), .en(en), .fire(fire), .clk(clk), .ready(ready));

    always @(posedge clkraw) edges = edges + 1;

    // envelope log for the datasheet's comparison with the transistors
    always #(LOG_NS) $fdisplay(log_file, "%g %g %g %0d %0d", $realtime * 1.0e-3, amplitude, swing, fire, ready);

    initial begin
        log_file = $fopen("model_envelope.txt", "w");
        edges = 0;
        vdd = VDD;
        en = 1'b0;
        #(EN_US * 1000.0) en = 1'b1;
    end

    initial begin
        wait (ready === 1'b1);
        $display("t_ready_us = %.4f", $realtime * 1.0e-3 - EN_US);
        $display("edges_at_ready = %0d", edges);
        $display("swing_at_ready_mv = %.4f", swing * 1.0e3);
        #(SETTLE_US * 1000.0);
        $display("amplitude_ua = %.6f", amplitude * 1.0e6);
        $fclose(log_file);
        $finish;
    end

    initial begin
        #(STOP_US * 1000.0);
        if (ready !== 1'b1) begin
            $display("no READY within %.1f us of EN", STOP_US - EN_US);
            $fclose(log_file);
            $finish;
        end
    end

endmodule
