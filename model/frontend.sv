// Front end and gap timer

`timescale 1ns / 1ps

// fe follows XIN a fixed delay late while the swing is above the threshold
// of the rail pair in use. Below it the comparator holds its last level.
module frontend_model #(
    parameter real QUALIFY = 0.0,
    parameter real MEDIUM_MIN = 0.0,
    parameter real DELAY = 0.0
) (
    input  logic xin_high,
    input  real  swing,
    input  logic enable,
    input  logic on_medium,
    output logic fe,
    output logic running
);

    logic xin_late;

    initial begin
        if (!(QUALIFY > 0.0 && MEDIUM_MIN > 0.0 && DELAY >= 0.0))
            $fatal(1, "frontend_model: a threshold or the delay is missing");
        fe = 1'b0;
    end

    assign running = enable === 1'b1 && swing >= (on_medium ? MEDIUM_MIN : QUALIFY);

    // Delay XIN through the front end
    always @(xin_high) xin_late <= #(1e9 * DELAY) xin_high;

    // Pass an edge only while enabled and above threshold
    always @(xin_late) if (running) fe = xin_late;

    always @(enable) if (enable !== 1'b1) fe = 1'b0;

endmodule

// GAP rises TRIP seconds after the last fe edge while enabled, and falls
// RELEASE seconds after the next edge.
module gaptimer_model #(
    parameter real TRIP = 0.0,
    parameter real RELEASE = 0.0
) (
    input  logic fe,
    input  logic enable,
    output logic gap
);

    integer epoch = 0;

    initial begin
        if (!(TRIP > 0.0 && RELEASE >= 0.0))
            $fatal(1, "gaptimer_model: the trip or release time is missing");
        gap = 1'b0;
    end

    // Trip unless another edge or an enable change came meanwhile
    task automatic watch(input integer mine);
        #(1e9 * TRIP);
        if (mine == epoch && enable === 1'b1) gap = 1'b1;
    endtask

    always @(fe) begin
        epoch = epoch + 1;
        if (gap) gap <= #(1e9 * RELEASE) 1'b0;
        if (enable === 1'b1) fork watch(epoch); join_none
    end

    always @(enable) begin
        epoch = epoch + 1;
        if (enable === 1'b1) fork watch(epoch); join_none
        else gap = 1'b0;
    end

endmodule
