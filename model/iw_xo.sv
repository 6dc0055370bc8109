`timescale 1ns / 1ps

// Real-number model of the Iriwake core and squarer with a crystal on XTAL. The enable sequence
// (reference start, supply trip, hold) raises FIRE, and KICK_US later the pin steps to its running
// level, which leaves the crystal ringing at KICK_A. The motional current then grows at
// (|Re Zpin| - Rs) / 2L until the limiter's describing function has brought |Re Zpin| down to Rs.
// CLKRAW is the squarer's decision on D - DREF, with the wide hysteresis until READY and the
// narrow one after it.

module iw_xo #(
    // crystal: series resistance, and the loop's effective inductance (half the slope of the
    // loop reactance, the motional L plus what the pin adds) at the oscillation frequency
    parameter real RS_OHM  = 100.0,
    parameter real L_EFF_H = 199.0e-6,
    parameter real FREQ_HZ = 3.895e6,

    // pin with its shunt, small signal, from an AC run of the core after FIRE: Re Zpin, and the
    // part of it that comes through G, which the limiter scales
    parameter real RE_ZPIN_OHM = -627.0,
    parameter real RE_LIMITER_OHM = -800.0,
    parameter real D_PER_A_OHM = 2000.0,

    // limiter: the scale of the pair's tanh transfer (limit amplitude at G over the pair's
    // small-signal gain)
    parameter real KNEE_V = 0.025,

    // enable sequence
    parameter real ALIVE_V      = 1.2,
    parameter real START_US     = 1.2,
    parameter real TRIP_RISE_V  = 1.555,
    parameter real TRIP_FALL_V  = 1.45,
    parameter real HOLD_US      = 3.5,
    parameter real KICK_US      = 0.4,
    parameter real KICK_A       = 30.0e-6,
    parameter real ENA_DELAY_US = 2.5,

    // squarer thresholds on D - DREF
    parameter real WIDE_RISE_V   = 0.020,
    parameter real WIDE_FALL_V   = -0.020,
    parameter real NARROW_RISE_V = 0.005,
    parameter real NARROW_FALL_V = -0.005,

    parameter int STEPS_PER_PERIOD = 64
) (
    input  real  vdd,
    input  logic en,
    input  logic ready,
    output logic fire,
    output logic clkraw,
    output real  amplitude,
    output real  swing
);

    localparam real PI = 3.14159265358979;
    localparam real STEP_S = 1.0 / (FREQ_HZ * STEPS_PER_PERIOD);
    localparam real STEP_NS = STEP_S * 1.0e9;

    real  alive_s;
    real  hold_s;
    real  fire_s;
    real  since_off_s;
    real  phase;
    real  re_zpin;
    real  decision;
    logic alive;
    logic supply_good;
    logic ena;
    logic kicked;

    // Describing function of the limiter pair, G = limit tanh(vin / knee), as a fraction of its
    // small-signal gain at an input amplitude of ratio times the knee:
    // N(ratio) = 4 / (pi ratio) * integral over a quarter period of tanh(ratio sin x) sin x dx.
    // It is tabulated once, because the envelope reads it at every step of a run that spans
    // milliseconds with the real crystal; past the table it follows its asymptote 4 / (pi ratio).
    localparam int  TABLE_SIZE = 401;
    localparam real TABLE_STEP = 0.05;
    localparam int  QUARTER_STEPS = 64;

    real describing[0:TABLE_SIZE-1];

    function automatic real tanh_describing(input real ratio);
        real sum;
        real x;
        if (ratio == 0.0) return 1.0;
        sum = 0.0;
        for (int i = 0; i < QUARTER_STEPS; i++) begin
            x = (i + 0.5) * PI / 2.0 / QUARTER_STEPS;
            sum = sum + $tanh(ratio * $sin(x)) * $sin(x);
        end
        return 4.0 / (PI * ratio) * sum * PI / 2.0 / QUARTER_STEPS;
    endfunction

    function automatic real limiter_gain(input real ratio);
        int  index;
        real share;
        if (ratio >= (TABLE_SIZE - 1) * TABLE_STEP) return 4.0 / (PI * ratio);
        index = $rtoi(ratio / TABLE_STEP);
        share = ratio / TABLE_STEP - index;
        return describing[index] + share * (describing[index + 1] - describing[index]);
    endfunction

    initial begin
        for (int i = 0; i < TABLE_SIZE; i++) describing[i] = tanh_describing(i * TABLE_STEP);
        alive_s = 0.0;
        hold_s = 0.0;
        fire_s = 0.0;
        since_off_s = 1.0;
        phase = 0.0;
        amplitude = 0.0;
        swing = 0.0;
        re_zpin = 0.0;
        alive = 1'b0;
        supply_good = 1'b0;
        ena = 1'b0;
        kicked = 1'b0;
        fire = 1'b0;
        clkraw = 1'b0;
    end

    always #(STEP_NS) begin
        // reference and bias: start once EN is high on a supply they run from
        if (en === 1'b1 && vdd > ALIVE_V) alive_s = alive_s + STEP_S;
        else                              alive_s = 0.0;
        alive = alive_s >= START_US * 1.0e-6;

        // supply trip, a Schmitt comparator that reads supply low until the reference is up
        if (!alive)                 supply_good = 1'b0;
        else if (vdd > TRIP_RISE_V) supply_good = 1'b1;
        else if (vdd < TRIP_FALL_V) supply_good = 1'b0;

        // hold, then FIRE
        if (supply_good) hold_s = hold_s + STEP_S;
        else             hold_s = 0.0;
        if (!fire && hold_s >= HOLD_US * 1.0e-6) fire = 1'b1;
        else if (!supply_good)                   fire = 1'b0;

        // the pin's step to its running level, which kicks the crystal
        if (fire) fire_s = fire_s + STEP_S;
        else      fire_s = 0.0;
        if (!fire) begin
            kicked = 1'b0;
        end else if (!kicked && fire_s >= KICK_US * 1.0e-6) begin
            kicked = 1'b1;
            amplitude = amplitude + KICK_A;
        end

        // ENA, held for the disable sequence after EN falls
        if (en === 1'b1) since_off_s = 0.0;
        else             since_off_s = since_off_s + STEP_S;
        ena = since_off_s < ENA_DELAY_US * 1.0e-6;

        // envelope: dI/dt = -(Re Zpin(I) + Rs) I / 2L, where the limiter's part of Re Zpin falls
        // with its describing function; the negative resistance only from the pin's step on
        swing = D_PER_A_OHM * amplitude;
        re_zpin = kicked ? RE_ZPIN_OHM - RE_LIMITER_OHM * (1.0 - limiter_gain(swing / KNEE_V)) : 0.0;
        amplitude = amplitude * $exp(-(re_zpin + RS_OHM) * STEP_S / (2.0 * L_EFF_H));
        swing = D_PER_A_OHM * amplitude;

        // squarer on D - DREF
        phase = phase + 2.0 * PI / STEPS_PER_PERIOD;
        if (phase >= 2.0 * PI) phase = phase - 2.0 * PI;
        decision = swing * $sin(phase);
        if (!ena)
            clkraw = 1'b0;
        else if (!clkraw && decision > (ready === 1'b1 ? NARROW_RISE_V : WIDE_RISE_V))
            clkraw = 1'b1;
        else if (clkraw && decision < (ready === 1'b1 ? NARROW_FALL_V : WIDE_FALL_V))
            clkraw = 1'b0;
    end

endmodule
