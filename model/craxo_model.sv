// craxo real-number model

`timescale 1ns / 1ps

// The sequencer is the RTL itself, clocked by fe as outbuf's fe branch does.
// CLK is fe gated by CLK_VALID, which moves only while fe is low.
module craxo_model #(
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
    parameter real START_SWING = 1e-3,
    parameter real QUALIFY = 0.0,
    parameter real MEDIUM_MIN = 0.0,
    parameter real FE_DELAY = 0.0,
    parameter real GAP_TRIP = 0.0,
    parameter real GAP_RELEASE = 0.0
) (
    input  logic EN,
    input  logic PD,
    output logic CLK,
    output logic CLK_VALID
);

    logic xin_high;
    logic fe;
    logic running;
    logic gap;
    real  xin_swing;
    real  xout_swing;

    logic FE_EN, STARTUP_EN, XIN_BIAS, GAP_EN, MEDIUM, DLL_PRE, DLL_RUN, DRIVE_EN, LAD_CLK;

    crystal_model #(
        .C_SERIES(C_SERIES), .CEQ_SW(CEQ_SW), .RNEG_START(RNEG_START), .RNEG_SETTLE(RNEG_SETTLE),
        .RLOAD_RUN(RLOAD_RUN), .Z_IN_START(Z_IN_START), .Z_IN_SETTLE(Z_IN_SETTLE), .Z_IN_RUN(Z_IN_RUN),
        .Z_OUT_RUN(Z_OUT_RUN), .RSW_P(RSW_P), .RSW_N(RSW_N), .TON_P(TON_P), .TON_N(TON_N),
        .PHASE_P(PHASE_P), .PHASE_N(PHASE_N), .SPAN(SPAN), .START_SWING(START_SWING)
    ) crystal (
        .pierce(STARTUP_EN), .bias(XIN_BIAS), .pulsed(DRIVE_EN && running),
        .xin_high(xin_high), .xin_swing(xin_swing), .xout_swing(xout_swing)
    );

    frontend_model #(.QUALIFY(QUALIFY), .MEDIUM_MIN(MEDIUM_MIN), .DELAY(FE_DELAY)) frontend (
        .xin_high(xin_high), .swing(xin_swing), .enable(FE_EN), .on_medium(MEDIUM), .fe(fe), .running(running)
    );

    gaptimer_model #(.TRIP(GAP_TRIP), .RELEASE(GAP_RELEASE)) gaptimer (
        .fe(fe), .enable(GAP_EN), .gap(gap)
    );

    sequencer sequencer (
        .CLK(fe), .EN(EN), .PD(PD), .GAP(gap),
        .FE_EN(FE_EN), .STARTUP_EN(STARTUP_EN), .XIN_BIAS(XIN_BIAS), .GAP_EN(GAP_EN), .MEDIUM(MEDIUM),
        .DLL_PRE(DLL_PRE), .DLL_RUN(DLL_RUN), .DRIVE_EN(DRIVE_EN), .CLK_VALID(CLK_VALID), .LAD_CLK(LAD_CLK)
    );

    assign CLK = fe && CLK_VALID;

endmodule
