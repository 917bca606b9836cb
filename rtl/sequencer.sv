// craxo sequencer

`timescale 1ns / 1ps

// PD must be high while VDDH and VDDD rise. A register that powered up in
// RUN with EN low would otherwise wait for an fe edge that never comes.
module sequencer (
    input  logic CLK,
    input  logic EN,
    input  logic PD,
    input  logic GAP,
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

    // Gray-coded phase, so that every decoded output changes with one bit
    typedef enum logic [1:0] {
        START  = 2'b00,
        SETTLE = 2'b01,
        LOCK   = 2'b11,
        RUN    = 2'b10
    } phase_t;

    // Last count of each phase. START counts rising edges seen, so it leaves
    // on the 17th, when both edges of 16 whole cycles have come.
    localparam logic [4:0] START_LAST  = 5'd16;
    localparam logic [4:0] SETTLE_LAST = 5'd23;
    localparam logic [4:0] LOCK_LAST   = 5'd7;
    localparam logic [4:0] BURST_LAST  = 5'd1;

    phase_t     phase;
    phase_t     phase_next;
    logic [4:0] count;
    logic [4:0] count_next;
    logic       dll_run;
    logic       en_sync;
    logic       valid;
    logic       armed;
    logic       stop;
    logic       clear;

    // Resets
    // armed is a falling-edge copy of CLK_VALID that only PD clears, so no
    // reset below depends on a register that it clears itself.
    assign stop  = PD || (!EN && !armed);
    assign clear = stop || (GAP && !armed);

    // Next phase and count
    always_comb begin
        phase_next = phase;
        count_next = count + 5'd1;
        case (phase)
            START:
                if (count == START_LAST) begin
                    phase_next = SETTLE;
                    count_next = 5'd0;
                end
            SETTLE:
                if (count == SETTLE_LAST) begin
                    phase_next = LOCK;
                    count_next = 5'd0;
                end
            LOCK:
                if (count == LOCK_LAST) begin
                    phase_next = RUN;
                    count_next = 5'd0;
                end
            default: ;
        endcase
    end

    // Rising-edge state
    always_ff @(posedge CLK or posedge clear) begin
        if (clear) begin
            phase   <= START;
            count   <= 5'd0;
            dll_run <= 1'b0;
        end else begin
            phase   <= phase_next;
            count   <= count_next;
            // Register DLL_RUN so that the LOCK to RUN handoff cannot glitch it
            dll_run <= phase_next == SETTLE || phase_next == LOCK
                       || (phase_next == RUN && count_next <= BURST_LAST);
        end
    end

    // Synchronise EN on the falling edge
    // valid is the second synchroniser stage, so CLK_VALID falls at the
    // falling edge after EN is first seen low and CLK's last high phase is
    // whole. armed falls one cycle later and lets EN reset the sequencer.
    always_ff @(negedge CLK or posedge PD) begin
        if (PD) begin
            en_sync <= 1'b0;
            armed   <= 1'b0;
        end else begin
            en_sync <= EN;
            armed   <= valid;
        end
    end

    always_ff @(negedge CLK or posedge stop) begin
        if (stop) valid <= 1'b0;
        else      valid <= phase == RUN && en_sync;
    end

    // Outputs
    assign FE_EN      = !stop;
    assign STARTUP_EN = !stop && phase != RUN;
    assign XIN_BIAS   = phase != START;
    assign GAP_EN     = !stop && phase != RUN;
    assign MEDIUM     = phase[1];
    assign DLL_PRE    = !stop && phase == START;
    assign DLL_RUN    = dll_run;
    assign DRIVE_EN   = phase == RUN;
    assign CLK_VALID  = valid;

    // Ladder clock at fe until CLK_VALID rises at a falling edge, then fe/8
    assign LAD_CLK = (CLK && !stop && !valid) || (phase == RUN && count[2]);

endmodule
