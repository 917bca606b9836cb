// Crystal and pin network, balanced once a cycle

`timescale 1ns / 1ps

// The state is the motional current amplitude. The pin swings follow it
// through the transfer impedances of the pin network, which the model bench
// takes from small-signal runs of each state. Energy per cycle follows
// Section IV of "A 5.58 nW Crystal Oscillator Using Pulsed Driver for
// Real-Time Clocks": the switches deliver k Ceq,sw VOSC cos(phi)
// (S - VOSC cos(phi)) at XOUT, against the loss in Rm (equation 6) and in
// the series resistance that the pin network adds.
module crystal_model #(
    parameter real RM = 30e3,
    parameter real LM = 10.2e3,
    parameter real CM = 2.3129e-15,
    parameter real C_SERIES = 0.0,
    parameter real CEQ_SW = 0.0,
    parameter real RNEG_START = 0.0,
    parameter real RNEG_SETTLE = 0.0,
    parameter real RLOAD_RUN = 0.0,
    parameter real Z_IN_START = 0.0,
    parameter real Z_IN_SETTLE = 0.0,
    parameter real Z_IN_RUN = 0.0,
    parameter real Z_OUT_RUN = 0.0,
    parameter real RSW_P = 0.0,
    parameter real RSW_N = 0.0,
    parameter real TON_P = 0.0,
    parameter real TON_N = 0.0,
    parameter real PHASE_P = 0.0,
    parameter real PHASE_N = 0.0,
    parameter real SPAN = 0.0,
    parameter real START_SWING = 1e-3
) (
    input  logic pierce,
    input  logic bias,
    input  logic pulsed,
    output logic xin_high,
    output real  xin_swing,
    output real  xout_swing
);

    localparam real PI = 3.14159265358979;
    localparam real CEQ = CM * C_SERIES / (CM + C_SERIES);
    localparam real PERIOD = 2.0 * PI * $sqrt(LM * CEQ);
    localparam real K_P = $tanh(TON_P / (2.0 * RSW_P * CEQ_SW));
    localparam real K_N = $tanh(TON_N / (2.0 * RSW_N * CEQ_SW));

    // Unequal switches settle XOUT's DC level where both move the same
    // charge, which gives the harmonic mean of the two strengths.
    localparam real K = 2.0 * K_P * K_N / (K_P + K_N);
    localparam real TILT = 0.5 * ($cos(2.0 * PI * PHASE_P) + $cos(2.0 * PI * PHASE_N));

    // Motional loss per cycle over the square of the XOUT swing, equation 6
    // with the current taken from the swing through the pin network
    localparam real LOSS = RM * PERIOD / (8.0 * Z_OUT_RUN ** 2);

    real current;
    real energy;
    real resistance;

    // Energy that the switches deliver in one cycle at a given XOUT swing
    function automatic real injected(input real vosc);
        return K * CEQ_SW * vosc * TILT * (SPAN - vosc * TILT);
    endfunction

    // Loss in Rm alone in one cycle at a given XOUT swing
    function automatic real motional_loss(input real vosc);
        return LOSS * vosc ** 2;
    endfunction

    // XOUT swing at which the pulses balance every loss in RUN
    function automatic real balanced_swing();
        return K * CEQ_SW * TILT * SPAN / (LOSS * (RM + RLOAD_RUN) / RM + K * CEQ_SW * TILT ** 2);
    endfunction

    // Pin swings of the present current in each state
    // XOUT's swing is given as in RUN, the only state where it is used.
    task automatic swings();
        xin_swing = 2.0 * current * (pierce ? (bias ? Z_IN_SETTLE : Z_IN_START) : (bias ? Z_IN_RUN : Z_IN_START));
        xout_swing = 2.0 * current * Z_OUT_RUN;
    endtask

    // Set the current that gives an XIN swing in START, as a disturbance
    task automatic preset(input real swing);
        current = swing / (2.0 * Z_IN_START);
        energy = 0.5 * LM * current ** 2;
        swings();
    endtask

    // Refuse a network that the bench did not describe
    initial begin
        if (!(C_SERIES > 0.0 && CEQ_SW > 0.0 && RSW_P > 0.0 && RSW_N > 0.0 && TON_P > 0.0 && TON_N > 0.0
              && SPAN > 0.0 && RNEG_START != 0.0 && RNEG_SETTLE != 0.0 && RLOAD_RUN >= 0.0 && Z_IN_START > 0.0
              && Z_IN_SETTLE > 0.0 && Z_IN_RUN > 0.0 && Z_OUT_RUN > 0.0 && START_SWING > 0.0))
            $fatal(1, "crystal_model: a parameter of the pin network or the blocks is missing");
        current = START_SWING / (2.0 * Z_IN_START);
        energy = 0.5 * LM * current ** 2;
        xin_high = 1'b0;
        swings();
    end

    // Step the crystal a half cycle at a time and balance at each XIN rise
    always begin
        #(0.5e9 * PERIOD) xin_high = 1'b1;
        case ({pierce, bias})
            2'b10:   resistance = RM - RNEG_START;
            2'b11:   resistance = RM - RNEG_SETTLE;
            2'b01:   resistance = RM + RLOAD_RUN;
            default: resistance = RM;
        endcase
        energy = energy * $exp(-resistance * PERIOD / LM);
        if (pulsed) energy = energy + injected(xout_swing);
        if (energy < 0.0) energy = 0.0;
        current = $sqrt(2.0 * energy / LM);
        swings();
        #(0.5e9 * PERIOD) xin_high = 1'b0;
    end

    // Follow state changes between balances
    always @(pierce or bias) swings();

endmodule
