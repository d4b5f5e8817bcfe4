`timescale 1ns/1ps

module skiaz_ctrl_tb;

    parameter int CHANGE_MASK = 1;
    parameter int RESET_MASK = 3;
    localparam int OPERATIONS = 3000;
    localparam real FAST_PERIOD_NS = 20.0;
    localparam real SLOW_PERIOD_NS = 200.0;
    localparam real MARGIN_NS = 2.0;
    localparam int REPORT_LIMIT = 20;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic speed_req = 1'b0;
    real inp = 0.3;
    real vref = 0.9;
    logic out;
    logic q;
    logic q_wrong;
    int decisions;
    int breaches;
    logic speed;
    logic result;
    logic valid;
    logic rise;
    logic fall;

    int seed = 1;
    real period = SLOW_PERIOD_NS;
    int checks = 0;
    int failures = 0;

    skiaz_comparator #(
        .WRONG_AFTER_CHANGE(CHANGE_MASK),
        .SLOW_PERIOD_NS(SLOW_PERIOD_NS)
    ) comparator (
        .clk(clk),
        .speed(speed),
        .inp(inp),
        .vref(vref),
        .out(out),
        .q(q),
        .q_wrong(q_wrong),
        .decisions(decisions),
        .breaches(breaches)
    );

    skiaz_ctrl #(
        .CHANGE_MASK(CHANGE_MASK),
        .RESET_MASK(RESET_MASK)
    ) dut (
        .clk(clk),
        .rst_n(rst_n),
        .speed_req(speed_req),
        .q(q),
        .speed(speed),
        .result(result),
        .valid(valid),
        .rise(rise),
        .fall(fall)
    );

    `include "pick.svh"

    function automatic real uniform(real low, real high);
        return low + (high - low) * pick(0, 1000000) / 1000000.0;
    endfunction

    task automatic check(input bit ok, input string what);
        checks = checks + 1;
        if (!ok) begin
            failures = failures + 1;
            if (failures <= REPORT_LIMIT)
                $display("%t failure: %s", $realtime, what);
        end
    endtask

    // clock
    initial begin
        real cycle;
        #(SLOW_PERIOD_NS / 2);
        forever begin
            cycle = period;
            clk = 1'b1;
            #(cycle / 2);
            clk = 1'b0;
            #(cycle / 2);
        end
    end

    // inputs move 2 ns after the rising edge, as on the transistor benches
    always @(posedge clk) begin
        #(MARGIN_NS);
        if (pick(0, 49) == 0)
            vref = uniform(0.3, 1.4);
        case (pick(0, 3))
            0: inp = vref + 0.005;
            1: inp = vref - 0.005;
            default: inp = uniform(0.3, 1.4);
        endcase
    end

    // stimulus
    bit fast = 0;
    int resets = 0;

    task automatic off_edge();
        @(posedge clk);
        #(uniform(MARGIN_NS, period - MARGIN_NS));
    endtask

    task automatic go_fast();
        int edges;
        if (!speed_req) begin
            off_edge();
            speed_req = 1'b1;
        end
        edges = 0;
        do begin
            @(posedge clk);
            #1;
            edges = edges + 1;
        end while (speed !== 1'b1 && edges < 8);
        if (speed !== 1'b1)
            return;
        repeat (pick(0, 2)) @(posedge clk);
        #1;
        period = FAST_PERIOD_NS + 5.0 * pick(0, 16);
        fast = 1;
    endtask

    task automatic go_slow();
        period = SLOW_PERIOD_NS + 50.0 * pick(0, 2);
        fast = 0;
        @(posedge clk);
        repeat (pick(0, 2)) @(posedge clk);
        #(uniform(MARGIN_NS, period - MARGIN_NS));
        speed_req = 1'b0;
    endtask

    // a request shorter than the synchronizer, or a few cycles long, while slow
    task automatic pulse_request();
        if (fast)
            return;
        @(posedge clk);
        #(uniform(MARGIN_NS, period / 2));
        speed_req = !speed_req;
        if (pick(0, 1)) begin
            #(uniform(0.1, period / 2 - MARGIN_NS));
        end else begin
            repeat (pick(0, 3)) @(posedge clk);
            #(uniform(MARGIN_NS, period - MARGIN_NS));
        end
        speed_req = !speed_req;
    endtask

    // reset forces speed to 0, so the clock is slowed first
    task automatic pulse_reset();
        if (fast) begin
            period = SLOW_PERIOD_NS;
            fast = 0;
            @(posedge clk);
        end
        @(posedge clk);
        #(uniform(MARGIN_NS, period / 2));
        rst_n = 1'b0;
        if (pick(0, 1)) begin
            #(uniform(0.1, period / 2 - MARGIN_NS));
        end else begin
            repeat (pick(0, 3)) @(posedge clk);
            #(uniform(MARGIN_NS, period - MARGIN_NS));
        end
        speed_req = pick(0, 1);
        rst_n = 1'b1;
        resets = resets + 1;
    endtask

    initial begin
        if ($value$plusargs("seed=%d", seed))
            $display("seed %0d", seed);

        repeat (pick(2, 5)) @(posedge clk);
        pulse_reset();

        repeat (OPERATIONS) begin
            case (pick(0, 9))
                0, 1, 2: if (fast) go_slow(); else go_fast();
                3: pulse_request();
                4: pulse_reset();
                default: repeat (pick(1, 30)) @(posedge clk);
            endcase
        end

        repeat (4) @(posedge clk);
        #1;
        finish_report();
    end

    // reference
    bit checking = 0;
    bit ref_meta;
    bit ref_speed;
    int captures;
    int change_age;
    bit decision_masked;
    bit decision_above;
    bit have_decision = 0;
    bit last_valid;
    bit last_result;
    bit last_rise;
    bit last_fall;
    real last_edge;
    int speed_changes = 0;
    int masked_wrong = 0;
    int rises = 0;
    int falls = 0;

    always @(negedge rst_n) begin
        checking = 1;
        ref_meta = 0;
        ref_speed = 0;
        captures = 0;
        change_age = CHANGE_MASK;
        last_valid = 0;
        last_result = 0;
        last_rise = 0;
        last_fall = 0;
        #0.5;
        check({speed, result, valid, rise, fall} === 5'b0, "outputs not cleared by reset");
    end

    always @(speed) begin
        if (rst_n === 1'b1 && checking)
            check($realtime == last_edge, $sformatf("speed changed %0.3f ns after a rising edge", $realtime - last_edge));
    end

    always @(posedge clk) begin
        bit captured;
        bit captured_wrong;
        bit captured_known;
        bit above;
        bit in_reset;
        bit request;
        bit changed;
        bit expect_valid;
        bit expect_rise;
        bit expect_fall;

        last_edge = $realtime;
        captured = q;
        captured_known = q === 1'b0 || q === 1'b1;
        captured_wrong = q_wrong;
        above = inp > vref;
        in_reset = rst_n !== 1'b1;
        request = speed_req;
        #1;

        if (checking && in_reset) begin
            check({speed, result, valid, rise, fall} === 5'b0, "outputs not 0 in reset");
        end else if (checking) begin
            if (captures < RESET_MASK + 1)
                captures = captures + 1;

            // synchronizer
            changed = ref_meta != ref_speed;
            ref_speed = ref_meta;
            ref_meta = request;
            check(speed === ref_speed, $sformatf("speed %b, expected %b", speed, ref_speed));
            if (changed)
                speed_changes = speed_changes + 1;

            // capture of the previous decision
            expect_valid = captures > RESET_MASK && !decision_masked;
            expect_rise = expect_valid && last_valid && captured && !last_result;
            expect_fall = expect_valid && last_valid && !captured && last_result;
            check((^{speed, result, valid, rise, fall}) !== 1'bx, $sformatf("unknown output, speed %b result %b valid %b rise %b fall %b", speed, result, valid, rise, fall));
            check(captured_known && result === captured, $sformatf("result %b, comparator q %b", result, captured));
            check(valid === expect_valid, $sformatf("valid %b, expected %b", valid, expect_valid));
            check(rise === expect_rise, $sformatf("rise %b, expected %b", rise, expect_rise));
            check(fall === expect_fall, $sformatf("fall %b, expected %b", fall, expect_fall));
            check(!(rise && fall), "rise and fall together");
            check(!(rise && last_rise) && !(fall && last_fall), "event longer than one cycle");
            if (valid === 1'b1)
                check(!captured_wrong && have_decision && result === decision_above, "wrong decision presented as valid");
            if (have_decision && captured_known)
                check(captured === (decision_above ^ captured_wrong), "comparator model out of step");

            if (captured_wrong && valid === 1'b0)
                masked_wrong = masked_wrong + 1;
            if (rise === 1'b1)
                rises = rises + 1;
            if (fall === 1'b1)
                falls = falls + 1;

            last_valid = expect_valid;
            last_result = captured;
            last_rise = rise;
            last_fall = fall;
            if (changed)
                change_age = 0;
            else if (change_age < CHANGE_MASK)
                change_age = change_age + 1;
        end

        // decision of this edge, captured at the next
        decision_masked = change_age < CHANGE_MASK;
        decision_above = above;
        have_decision = 1;
    end

    task automatic finish_report();
        if (breaches > 0) begin
            $display("failure: %0d clock rule breaches at the comparator", breaches);
            failures = failures + breaches;
        end
        if (speed_changes == 0 || masked_wrong == 0 || rises == 0 || falls == 0 || resets == 0) begin
            $display("failure: a case was never reached");
            failures = failures + 1;
        end
        if (checks == 0) begin
            $display("failure: no checks made");
            failures = failures + 1;
        end
        $display("speed changes %0d, resets %0d, wrong decisions masked %0d, rises %0d, falls %0d, decisions %0d",
                 speed_changes, resets, masked_wrong, rises, falls, decisions);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    endtask

endmodule
