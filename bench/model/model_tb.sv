// Wake-up and settled swing of the craxo model

`timescale 1ns / 1ps

module model_tb #(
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
    parameter real QUALIFY = 0.0,
    parameter real MEDIUM_MIN = 0.0,
    parameter real FE_DELAY = 0.0,
    parameter real GAP_TRIP = 0.0,
    parameter real GAP_RELEASE = 0.0,
    parameter real PROBE_SWING = 0.16
);

    localparam real LONGEST_WAKE = 10.0;
    localparam real LARGE_START = 1.5;
    localparam integer BLOCK = 1024;
    localparam integer MOST_BLOCKS = 1024;

    logic EN, PD;
    logic wake_clk, wake_valid, run_clk, run_valid;
    logic wake_done = 1'b0;
    logic run_done = 1'b0;
    real released, previous;
    integer blocks;
    integer settle_entries = 0;

    // One copy wakes from a 1 mVpp swing. The other starts well above the
    // qualification swing, so that its settled swing is found even where the
    // first never reaches RUN.
    craxo_model #(
        .C_SERIES(C_SERIES), .CEQ_SW(CEQ_SW), .RNEG_START(RNEG_START), .RNEG_SETTLE(RNEG_SETTLE),
        .RLOAD_RUN(RLOAD_RUN), .Z_IN_START(Z_IN_START), .Z_IN_SETTLE(Z_IN_SETTLE), .Z_IN_RUN(Z_IN_RUN),
        .Z_OUT_RUN(Z_OUT_RUN), .RSW_P(RSW_P), .RSW_N(RSW_N), .TON_P(TON_P), .TON_N(TON_N),
        .PHASE_P(PHASE_P), .PHASE_N(PHASE_N), .SPAN(SPAN), .START_SWING(1e-3), .QUALIFY(QUALIFY),
        .MEDIUM_MIN(MEDIUM_MIN), .FE_DELAY(FE_DELAY), .GAP_TRIP(GAP_TRIP), .GAP_RELEASE(GAP_RELEASE)
    ) wake (.EN(EN), .PD(PD), .CLK(wake_clk), .CLK_VALID(wake_valid));

    craxo_model #(
        .C_SERIES(C_SERIES), .CEQ_SW(CEQ_SW), .RNEG_START(RNEG_START), .RNEG_SETTLE(RNEG_SETTLE),
        .RLOAD_RUN(RLOAD_RUN), .Z_IN_START(Z_IN_START), .Z_IN_SETTLE(Z_IN_SETTLE), .Z_IN_RUN(Z_IN_RUN),
        .Z_OUT_RUN(Z_OUT_RUN), .RSW_P(RSW_P), .RSW_N(RSW_N), .TON_P(TON_P), .TON_N(TON_N),
        .PHASE_P(PHASE_P), .PHASE_N(PHASE_N), .SPAN(SPAN), .START_SWING(LARGE_START * QUALIFY),
        .QUALIFY(QUALIFY), .MEDIUM_MIN(MEDIUM_MIN), .FE_DELAY(FE_DELAY), .GAP_TRIP(GAP_TRIP),
        .GAP_RELEASE(GAP_RELEASE)
    ) run (.EN(EN), .PD(PD), .CLK(run_clk), .CLK_VALID(run_valid));

    // Count every entry into SETTLE, which a gap after it undoes
    always @(posedge wake.XIN_BIAS) settle_entries = settle_entries + 1;

    initial begin
        // Report the balance at the probe swing
        $display("period_s = %.9e", run.crystal.PERIOD);
        $display("k_p = %.6e", run.crystal.K_P);
        $display("k_n = %.6e", run.crystal.K_N);
        $display("k = %.6e", run.crystal.K);
        $display("tilt = %.9e", run.crystal.TILT);
        $display("energy_j = %.6e", run.crystal.injected(PROBE_SWING));
        $display("loss_j = %.6e", run.crystal.motional_loss(PROBE_SWING));
        $display("balanced_swing_v = %.6e", run.crystal.balanced_swing());

        // Release power-down with EN high
        EN = 1'b1;
        PD = 1'b1;
        #10000 PD = 1'b0;
        released = $realtime;
    end

    // Time the wake-up, or give up after the longest one
    initial begin
        wait (PD === 1'b0);
        fork
            @(posedge wake_valid) $display("wake_s = %.9e", 1e-9 * ($realtime - released));
            #(1e9 * LONGEST_WAKE) $display("woke = 0");
        join_any
        disable fork;
        $display("settle_entries = %0d", settle_entries);
        $display("handoff_swing_v = %.6e", wake.xout_swing);
        wake_done = 1'b1;
    end

    // Run the large-swing copy on until its swing settles
    initial begin
        wait (PD === 1'b0);
        @(posedge run_valid);
        blocks = 0;
        do begin
            previous = run.xout_swing;
            repeat (BLOCK) @(posedge run.xin_high);
            blocks = blocks + 1;
        end while (blocks < MOST_BLOCKS && (run.xout_swing - previous > 1e-8 || previous - run.xout_swing > 1e-8));
        if (blocks == MOST_BLOCKS) $fatal(1, "the swing did not settle within %0d cycles", BLOCK * MOST_BLOCKS);
        if (!(run.DRIVE_EN === 1'b1 && run_valid === 1'b1)) $fatal(1, "the model left RUN while it settled");
        $display("settled_cycles = %0d", BLOCK * blocks);
        $display("xout_swing_v = %.9e", run.xout_swing);
        $display("xin_swing_v = %.9e", run.xin_swing);
        run_done = 1'b1;
    end

    initial begin
        wait (wake_done && run_done);
        $finish;
    end

    // Stop a copy that never reaches RUN
    initial begin
        #(1e9 * (LONGEST_WAKE + 1.0));
        if (!run_done) $fatal(1, "the large-swing copy did not settle in RUN within %0.1f s", LONGEST_WAKE + 1.0);
    end

endmodule
