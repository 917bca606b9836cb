// Self-checking sequencer testbench around the craxo model

`timescale 1ns / 1ps

module sequencer_tb;

    typedef enum integer {START, SETTLE, LOCK, RUN} phase_t;

    // Plan figures for the pin network and the blocks at typical
    localparam real PI = 3.14159265358979;
    localparam real CL_TOT = 7.25e-12;
    localparam real CM = 2.3129e-15;
    localparam real PERIOD = 2.0 * PI * $sqrt(10.2e3 * CM * CL_TOT / (CM + CL_TOT));
    localparam real Z_PIN = PERIOD / (4.0 * PI * CL_TOT);
    localparam real QUALIFY = 0.115;
    localparam real MEDIUM_MIN = 0.06;
    localparam real CYCLE = 1e9 * PERIOD;

    // Swings for disturbances, at XIN in START
    localparam real BELOW_MEDIUM = 0.03;
    localparam real BELOW_QUALIFY = 0.08;
    localparam real ABOVE_QUALIFY = 0.13;

    logic EN, PD, CLK, CLK_VALID;

    craxo_model #(
        .C_SERIES(CL_TOT), .CEQ_SW(12.8e-12), .RNEG_START(296e3), .RNEG_SETTLE(296e3), .RLOAD_RUN(0.0),
        .Z_IN_START(Z_PIN), .Z_IN_SETTLE(Z_PIN), .Z_IN_RUN(Z_PIN), .Z_OUT_RUN(Z_PIN),
        .RSW_P(139e3), .RSW_N(131e3), .TON_P(1.9e-6), .TON_N(1.9e-6), .PHASE_P(0.0), .PHASE_N(0.0),
        .SPAN(0.19), .START_SWING(0.114), .QUALIFY(QUALIFY), .MEDIUM_MIN(MEDIUM_MIN), .FE_DELAY(0.5e-6),
        .GAP_TRIP(PERIOD), .GAP_RELEASE(100e-9)
    ) dut (.EN(EN), .PD(PD), .CLK(CLK), .CLK_VALID(CLK_VALID));

    localparam integer MOST_FAILURES = 1000;

    integer checks = 0;
    integer failures = 0;

    // Print the counts and end the run
    task automatic finish();
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    endtask

    // Count a check and report a failed one, giving up once failures flood
    task automatic check(input bit ok, input string what);
        checks = checks + 1;
        if (!ok) begin
            failures = failures + 1;
            $display("FAIL %s at %0.3f us", what, 1e-3 * $realtime);
            if (failures >= MOST_FAILURES) finish();
        end
    endtask

    // Phase as the outputs show it
    function automatic phase_t shown();
        if (dut.DRIVE_EN === 1'b1) return RUN;
        if (dut.MEDIUM === 1'b1) return LOCK;
        if (dut.XIN_BIAS === 1'b1) return SETTLE;
        return START;
    endfunction

    // Reference sequence
    // It follows the plan: START leaves after 32 consecutive fe edges, both
    // edges counted from the first counted rising edge, SETTLE after 24
    // cycles, LOCK after 8. In RUN the count runs on from the handoff edge.
    // EN passes two falling-edge flip-flops, and the reset follows CLK_VALID
    // by one cycle. PD, and EN or GAP outside RUN, reset at once.
    phase_t phase = START;
    integer count = 0;
    logic dll_run = 1'b0;
    logic en_sync = 1'b0;
    logic valid = 1'b0;
    logic armed = 1'b0;
    logic stop, clear;
    logic running_stop, valid_next;

    assign stop = PD || (!EN && !armed);
    assign clear = stop || (dut.gap && !armed);

    always @(posedge clear) begin
        phase = START;
        count = 0;
        dll_run = 1'b0;
    end

    always @(posedge stop) valid = 1'b0;

    always @(posedge PD) begin
        en_sync = 1'b0;
        armed = 1'b0;
    end

    always @(posedge dut.fe) begin
        if (!clear) begin
            count = count + 1;
            case (phase)
                START:  if (count == 17) begin phase = SETTLE; count = 0; end
                SETTLE: if (count == 24) begin phase = LOCK; count = 0; end
                LOCK:   if (count == 8) begin phase = RUN; count = 0; end
                default: ;
            endcase
            dll_run = phase == SETTLE || phase == LOCK || (phase == RUN && count % 32 < 2);
        end
        #1 compare("after a rising fe edge");
    end

    always @(negedge dut.fe) begin
        if (!PD) begin
            running_stop = stop;
            valid_next = !running_stop && phase == RUN && en_sync;
            armed = valid;
            en_sync = EN;
            valid = valid_next;
        end
        #1 compare("after a falling fe edge");
    end

    // Compare every output with the reference
    task automatic compare(input string when);
        logic ladder;
        phase_t seen;
        ladder = (dut.fe && !stop && !valid) || (phase == RUN && count % 8 >= 4);
        seen = shown();
        check(seen == phase, $sformatf("phase %s, not %s, %s", seen.name(), phase.name(), when));
        check(dut.FE_EN === !stop, $sformatf("FE_EN %b %s", dut.FE_EN, when));
        check(dut.STARTUP_EN === (!stop && phase != RUN), $sformatf("STARTUP_EN %b %s", dut.STARTUP_EN, when));
        check(dut.GAP_EN === (!stop && phase != RUN), $sformatf("GAP_EN %b %s", dut.GAP_EN, when));
        check(dut.XIN_BIAS === (phase != START), $sformatf("XIN_BIAS %b %s", dut.XIN_BIAS, when));
        check(dut.MEDIUM === (phase == LOCK || phase == RUN), $sformatf("MEDIUM %b %s", dut.MEDIUM, when));
        check(dut.DRIVE_EN === (phase == RUN), $sformatf("DRIVE_EN %b %s", dut.DRIVE_EN, when));
        check(dut.DLL_PRE === (!stop && phase == START), $sformatf("DLL_PRE %b %s", dut.DLL_PRE, when));
        check(dut.DLL_RUN === dll_run, $sformatf("DLL_RUN %b in %s count %0d %s", dut.DLL_RUN, phase.name(), count, when));
        check(CLK_VALID === valid, $sformatf("CLK_VALID %b %s", CLK_VALID, when));
        check(dut.LAD_CLK === ladder, $sformatf("LAD_CLK %b in %s count %0d %s", dut.LAD_CLK, phase.name(), count, when));
    endtask

    // Edge times
    real fe_rise = -1.0;
    real fe_fall = -1.0;
    real clk_rise = -1.0;
    real clk_fall = -1.0;
    real stimulus = -1.0;

    always @(posedge dut.fe) fe_rise = $realtime;
    always @(negedge dut.fe) fe_fall = $realtime;
    always @(PD or EN) stimulus = $realtime;

    // Check that CLK moves only with fe, so every CLK phase is whole
    always @(CLK) begin
        real moved;
        moved = $realtime;
        if (CLK === 1'b1) clk_rise = moved;
        if (CLK === 1'b0) clk_fall = moved;
        #1 if (!PD) check(CLK ? moved == fe_rise : moved == fe_fall, "CLK moved without an fe edge of its own direction");
    end

    // Check that LAD_CLK and CLK_VALID move only at fe edges, or at once on PD or EN
    always @(dut.LAD_CLK) begin
        real moved;
        moved = $realtime;
        #1 check(moved == fe_rise || moved == fe_fall || moved == stimulus, "LAD_CLK moved between fe edges");
    end

    always @(CLK_VALID) begin
        real moved;
        moved = $realtime;
        #1 check(moved == fe_fall || moved == stimulus, "CLK_VALID moved other than at a falling fe edge");
    end

    // Wait up to a number of cycles for a phase, failing if it never comes
    task automatic await(input phase_t target, input integer cycles);
        integer waited;
        waited = 0;
        while (shown() != target && waited < 2 * cycles) begin
            #(0.5 * CYCLE);
            waited = waited + 1;
        end
        check(shown() == target, $sformatf("reached %s within %0d cycles", target.name(), cycles));
    endtask

    // Check that every output is off, as PD or a stop leaves them
    task automatic all_off(input string when);
        check({dut.FE_EN, dut.STARTUP_EN, dut.XIN_BIAS, dut.GAP_EN, dut.MEDIUM, dut.DLL_PRE, dut.DLL_RUN,
               dut.DRIVE_EN, CLK_VALID, dut.LAD_CLK, CLK} === 11'b0, $sformatf("every output off %s", when));
    endtask

    // Check that the macro starts again once the reset releases, with no clock edge
    task automatic restarted(input string when);
        check(dut.FE_EN === 1'b1 && dut.STARTUP_EN === 1'b1 && dut.GAP_EN === 1'b1 && dut.DLL_PRE === 1'b1
              && shown() == START, $sformatf("START outputs on %s", when));
    endtask

    // Drop EN at a fraction of a cycle after a rising fe edge in RUN
    task automatic stop_with_en(input real fraction);
        real cleared;
        await(RUN, 200);
        wait (CLK_VALID === 1'b1);
        repeat (5) @(posedge dut.fe);
        #(fraction * CYCLE) EN = 1'b0;
        @(negedge dut.fe);
        check(CLK_VALID === 1'b1, "CLK_VALID still high at the first falling edge after EN fell");
        @(negedge dut.fe) cleared = $realtime;
        #1 check(CLK_VALID === 1'b0, $sformatf("CLK_VALID low at the second falling edge after EN fell at %0.3f", fraction));
        check(clk_fall == cleared && clk_rise == fe_rise && clk_rise < cleared,
              $sformatf("last CLK high phase whole with EN dropped at %0.3f of a cycle", fraction));
        check(dut.FE_EN === 1'b1, "macro still running until the reset one cycle later");
        @(negedge dut.fe);
        #1 all_off($sformatf("one cycle after CLK_VALID fell, EN dropped at %0.3f", fraction));
        check($realtime - 1.0 - cleared > 0.9 * CYCLE && $realtime - 1.0 - cleared < 1.1 * CYCLE,
              "reset one cycle after CLK_VALID fell");
        #(3.3 * CYCLE);
        all_off("three cycles after the stop");
        EN = 1'b1;
        #1 restarted("after EN rose again");
    endtask

    // Raise PD a while into a phase, away from any edge
    task automatic power_down_in(input phase_t target, input integer cycles);
        await(target, 200);
        repeat (cycles) @(posedge dut.fe);
        #(0.3 * CYCLE) PD = 1'b1;
        #1 all_off($sformatf("at once when PD rose in %s", target.name()));
        repeat (3) begin
            #(CYCLE);
            all_off($sformatf("while PD stays high after %s", target.name()));
        end
        PD = 1'b0;
        #1 restarted($sformatf("when PD fell after %s", target.name()));
    endtask

    // Drop EN outside RUN, which stops the macro at once
    task automatic stop_outside_run(input phase_t target);
        await(target, 200);
        repeat (2) @(posedge dut.fe);
        #(0.6 * CYCLE) EN = 1'b0;
        #1 all_off($sformatf("at once when EN fell in %s", target.name()));
        #(2.0 * CYCLE);
        all_off($sformatf("while EN stays low after %s", target.name()));
        EN = 1'b1;
        #1 restarted($sformatf("when EN rose after %s", target.name()));
    endtask

    // Stop the fe edges by lowering the swing, then restore it
    task automatic gap_in(input phase_t target, input integer cycles, input real low);
        await(target, 200);
        repeat (cycles) @(posedge dut.fe);
        #(0.2 * CYCLE) dut.crystal.preset(low);
        #(3.0 * CYCLE);
        if (target == RUN) begin
            check(dut.gap === 1'b0 && shown() == RUN && CLK_VALID === 1'b1, "no restart from a gap in RUN");
        end else begin
            check(dut.gap === 1'b1 && shown() == START && dut.FE_EN === 1'b1,
                  $sformatf("a gap in %s returns to START", target.name()));
        end
        dut.crystal.preset(ABOVE_QUALIFY);
    endtask

    // Check that qualification counts again from the first edge after a gap
    task automatic qualifies_after_gap();
        real first, settled;
        wait (dut.gap === 1'b0);
        @(posedge dut.fe) first = $realtime;
        await(SETTLE, 40);
        settled = fe_rise;
        check(settled - first > 15.9 * CYCLE && settled - first < 16.1 * CYCLE,
              $sformatf("SETTLE %0.2f cycles after the first edge after the gap", (settled - first) / CYCLE));
    endtask

    // Check the DLL bursts and the ladder clock over several frames of RUN
    task automatic run_frames(input integer frames);
        integer high, ladder_rises;
        await(RUN, 200);
        wait (CLK_VALID === 1'b1);
        high = 0;
        ladder_rises = 0;
        repeat (32 * frames) begin
            @(posedge dut.fe);
            #1;
            high = high + dut.DLL_RUN;
            ladder_rises = ladder_rises + (dut.LAD_CLK === 1'b1 && count % 8 == 4);
        end
        check(high == 2 * frames, $sformatf("DLL_RUN high in %0d of %0d RUN cycles", high, 32 * frames));
        check(ladder_rises == 4 * frames, $sformatf("%0d ladder clock rises in %0d RUN cycles", ladder_rises, 32 * frames));
    endtask

    // Stop a bench that hangs
    initial begin
        #(1e9 * 5.0);
        check(1'b0, "the bench finished within 5 s");
        finish();
    end

    initial begin
        // Power up with PD high
        EN = 1'b1;
        PD = 1'b1;
        #(2.3 * CYCLE);
        all_off("with PD high from power-up");

        // Wake and check the whole sequence, handoff and four RUN frames
        $display("waking from %0.0f mVpp", 1e3 * 0.114);
        PD = 1'b0;
        #1 restarted("when PD first fell");
        await(RUN, 200);
        check(dut.STARTUP_EN === 1'b0 && dut.DRIVE_EN === 1'b1, "handoff in one edge");
        @(negedge dut.fe);
        #1 check(CLK_VALID === 1'b1, "CLK_VALID at the first falling edge of RUN");
        run_frames(4);

        // Drop EN at several phases of the cycle
        $display("stopping with EN");
        stop_with_en(0.01);
        stop_with_en(0.25);
        stop_with_en(0.45);
        stop_with_en(0.499);
        stop_with_en(0.501);
        stop_with_en(0.55);
        stop_with_en(0.75);
        stop_with_en(0.99);

        // Drop EN outside RUN
        $display("stopping outside RUN");
        stop_outside_run(START);
        stop_outside_run(SETTLE);
        stop_outside_run(LOCK);

        // Raise PD in every phase, and while no fe edge comes
        $display("powering down in every phase");
        power_down_in(START, 4);
        power_down_in(SETTLE, 4);
        power_down_in(LOCK, 4);
        power_down_in(RUN, 40);
        dut.crystal.preset(BELOW_QUALIFY);
        #(4.0 * CYCLE);
        power_down_in(START, 0);
        dut.crystal.preset(ABOVE_QUALIFY);

        // Restart qualification through the gap timer
        $display("restarting through the gap timer");
        gap_in(START, 9, BELOW_QUALIFY);
        qualifies_after_gap();
        gap_in(SETTLE, 5, BELOW_QUALIFY);
        qualifies_after_gap();
        gap_in(LOCK, 3, BELOW_MEDIUM);
        qualifies_after_gap();
        gap_in(RUN, 10, BELOW_MEDIUM);
        run_frames(2);
        finish();
    end

endmodule
