`timescale 1ns/1ps

module skiaz_comparator #(
    parameter int WRONG_AFTER_CHANGE = 2,
    parameter real SLOW_PERIOD_NS = 200.0
) (
    input  logic clk,
    input  logic speed,
    input  real  inp,
    input  real  vref,
    output logic out,
    output logic q,
    output logic q_wrong,
    output int   decisions,
    output int   breaches
);

    localparam real SAMPLE_NS = 0.1;
    localparam real STROBE_DONE_NS = 1.6;
    localparam real RCLK_NS = 0.3;

    real last_rise;
    bit started;
    bit low_power;
    bit wrong_now;
    bit out_wrong;
    bit above;
    int wrong_left;

    initial begin
        out = 1'bx;
        q = 1'bx;
        q_wrong = 1'b0;
        out_wrong = 1'b0;
        decisions = 0;
        breaches = 0;
        wrong_left = 0;
        started = 0;
    end

    // clock rule
    always @(posedge clk) begin
        if (started && low_power && $realtime - last_rise < SLOW_PERIOD_NS - 1e-3) begin
            breaches = breaches + 1;
            $display("%t comparator: %0.1f ns clock period with speed 0", $realtime, $realtime - last_rise);
        end
        last_rise = $realtime;
        started = 1;
        low_power = 0;
    end

    // a speed change disturbs the decision in flight and the ones after it
    always @(speed) begin
        if (speed !== 1'b1)
            low_power = 1;
        if (started && WRONG_AFTER_CHANGE > 0) begin
            if ($realtime - last_rise <= STROBE_DONE_NS) begin
                wrong_now = 1;
                wrong_left = WRONG_AFTER_CHANGE - 1;
            end else begin
                wrong_left = WRONG_AFTER_CHANGE;
            end
        end
    end

    // decision
    always @(posedge clk) begin
        wrong_now = wrong_left > 0;
        if (wrong_left > 0)
            wrong_left = wrong_left - 1;

        #(SAMPLE_NS);
        if (speed !== 1'b1)
            low_power = 1;
        above = inp > vref;

        #(STROBE_DONE_NS - SAMPLE_NS);
        out = above ^ wrong_now;
        out_wrong = wrong_now;
        decisions = decisions + 1;
    end

    // output register
    always @(negedge clk) begin
        #(RCLK_NS);
        q = out;
        q_wrong = out_wrong;
    end

endmodule
