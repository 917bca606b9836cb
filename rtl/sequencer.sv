// craxo sequencer

module sequencer (
    input  logic CLK,
    input  logic EN,
    input  logic PD,
    input  logic GAP,
    output logic FE_EN,
    output logic STARTUP_EN,
    output logic GAP_EN,
    output logic MEDIUM,
    output logic DLL_PRE,
    output logic DLL_RUN,
    output logic DRIVE_EN,
    output logic CLK_VALID,
    output logic LAD_CLK
);

    // START and SETTLE share one phase with identical outputs. The counter
    // holds whole fe cycles there (each rising edge closes two edges), so
    // SETTLE is simply count 16..23. LOCK runs the counter from 16 to 31 so
    // the handoff wraps it to 0, which is the first DLL_RUN burst in RUN.
    localparam logic [4:0] QUALIFY_LAST = 5'd23;
    localparam logic [4:0] LOCK_FIRST = 5'd16;
    localparam logic [4:0] LOCK_LAST = 5'd31;

    logic       medium_rail;
    logic       run;
    logic       dll_run;
    logic [4:0] count;
    logic [1:0] en_sync;
    logic       ladder_fast;
    logic       run_slow;
    logic       active;

    logic       medium_rail_next;
    logic       run_next;
    logic [4:0] count_next;

    // Hold reset while PD or EN is low. In RUN, EN acts only through the
    // falling-edge synchroniser, so the stop waits for a whole CLK cycle.
    assign active = !PD && (EN || (run && en_sync[1]));

    // Next phase and count
    always_comb begin
        medium_rail_next = medium_rail;
        run_next    = run;
        count_next  = count + 5'd1;
        if (run) begin
            run_next = 1'b1;
        end else if (GAP) begin
            medium_rail_next = 1'b0;
            count_next  = 5'd0;
        end else if (!medium_rail && count == QUALIFY_LAST) begin
            medium_rail_next = 1'b1;
            count_next  = LOCK_FIRST;
        end else if (medium_rail && count == LOCK_LAST) begin
            run_next = 1'b1;
        end
    end

    // Rising-edge state
    always_ff @(posedge CLK or negedge active) begin
        if (!active) begin
            medium_rail <= 1'b0;
            run         <= 1'b0;
            count       <= 5'd0;
            dll_run     <= 1'b0;
        end else begin
            medium_rail <= medium_rail_next;
            run         <= run_next;
            count       <= count_next;
            // Register DLL_RUN to keep the LOCK to RUN handoff free of glitches
            dll_run     <= medium_rail_next && (!run_next || count_next[4:1] == 4'd0);
        end
    end

    // Falling-edge state
    always_ff @(negedge CLK or negedge active) begin
        if (!active) begin
            ladder_fast <= 1'b0;
            run_slow    <= 1'b0;
        end else begin
            ladder_fast <= !run;
            run_slow    <= run;
        end
    end

    // Synchronise EN on the falling edge
    always_ff @(negedge CLK or posedge PD) begin
        if (PD) en_sync <= 2'b00;
        else    en_sync <= {en_sync[0], EN};
    end

    // Outputs
    assign FE_EN      = active;
    assign STARTUP_EN = active && !run;
    assign GAP_EN     = active && !run;
    assign MEDIUM     = medium_rail;
    assign DLL_PRE    = active && !medium_rail;
    assign DLL_RUN    = dll_run;
    assign DRIVE_EN   = run;
    assign CLK_VALID  = run_slow && en_sync[0];
    assign LAD_CLK    = (CLK && ladder_fast) || (run && count[2]);

endmodule
