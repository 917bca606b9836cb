// Sequencer with a RUN preset for analog benches

`timescale 1ns / 1ps

module sequencer_preset (
    input  logic CLK,
    input  logic EN,
    input  logic PD,
    input  logic GAP,
    input  logic PRESET,
    output logic FE_EN,
    output logic STARTUP_EN,
    output logic XIN_BIAS,
    output logic GAP_EN,
    output logic MEDIUM,
    output logic DLL_PRE,
    output logic DLL_RUN,
    output logic DRIVE_EN,
    output logic CLK_VALID,
    output logic LAD_CLK
);

    sequencer core (.*);

    // Load RUN late in its frame, so the first DLL burst comes within a few cycles
    initial begin
        wait (PRESET === 1'b1);
        core.phase   = core.RUN;
        core.count   = 5'd30;
        core.dll_run = 1'b0;
        core.en_sync = 1'b1;
        core.valid   = 1'b1;
        core.armed   = 1'b1;
    end

endmodule
