`timescale 1ns/1ps

module skiaz_ctrl_reset_tb;

    localparam int COPIES = 3;
    localparam real PERIOD_NS = 200.0;
    localparam int CYCLES_AFTER = 32;

    logic clk = 1'b0;
    logic speed_req;
    logic q;
    logic [COPIES-1:0] rst_n;
    logic [COPIES-1:0] speed;
    logic [COPIES-1:0] result;
    logic [COPIES-1:0] valid;
    logic [COPIES-1:0] rise;
    logic [COPIES-1:0] fall;
    logic [COPIES-1:0] watched = '0;

    int seed = 1;
    int checks = 0;
    int unknowns = 0;

    // copy 0 is reset with the clock stopped, copy 1 while it runs with rst_n unknown
    // until then, and copy 2 has longer masks and a wider counter
    skiaz_ctrl #(.CHANGE_MASK(2), .RESET_MASK(3)) copy0 (
        .clk(clk), .rst_n(rst_n[0]), .speed_req(speed_req), .q(q),
        .speed(speed[0]), .result(result[0]), .valid(valid[0]), .rise(rise[0]), .fall(fall[0])
    );

    skiaz_ctrl #(.CHANGE_MASK(2), .RESET_MASK(3)) copy1 (
        .clk(clk), .rst_n(rst_n[1]), .speed_req(speed_req), .q(q),
        .speed(speed[1]), .result(result[1]), .valid(valid[1]), .rise(rise[1]), .fall(fall[1])
    );

    skiaz_ctrl #(.CHANGE_MASK(6), .RESET_MASK(9)) copy2 (
        .clk(clk), .rst_n(rst_n[2]), .speed_req(speed_req), .q(q),
        .speed(speed[2]), .result(result[2]), .valid(valid[2]), .rise(rise[2]), .fall(fall[2])
    );

    `include "pick.svh"

    function automatic int unknown_bits(input logic [4:0] outputs);
        int count;
        count = 0;
        for (int i = 0; i < 5; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                count = count + 1;
        return count;
    endfunction

    task automatic sample();
        for (int i = 0; i < COPIES; i++) begin
            if (watched[i]) begin
                checks = checks + 1;
                if (unknown_bits({speed[i], result[i], valid[i], rise[i], fall[i]}) > 0) begin
                    unknowns = unknowns + 1;
                    $display("%t copy %0d: speed %b result %b valid %b rise %b fall %b", $realtime, i,
                             speed[i], result[i], valid[i], rise[i], fall[i]);
                end
            end
        end
    endtask

    task automatic start_clock();
        fork
            forever begin
                #(PERIOD_NS / 2) clk = 1'b1;
                #(PERIOD_NS / 2) clk = 1'b0;
            end
        join_none
    endtask

    // known inputs; q moves as the comparator's register does, 0.3 ns after the falling edge
    always @(negedge clk) begin
        #0.3;
        q = pick(0, 1);
        if (pick(0, 7) == 0)
            speed_req = !speed_req;
    end

    // sampled just after each edge and midway through each half cycle
    always @(clk) begin
        #0.5 sample();
        #(PERIOD_NS / 4) sample();
    end

    initial begin
        speed_req = 1'b1;
        q = 1'b1;
        rst_n = {1'b1, 1'bx, 1'b1};

        #10;
        if (unknown_bits({speed[0], result[0], valid[0], rise[0], fall[0]}) != 5) begin
            $display("copy 0 did not start unknown");
            $finish;
        end

        // copy 0 and copy 2 without a clock
        rst_n[0] = 1'b0;
        rst_n[2] = 1'b0;
        watched[0] = 1'b1;
        watched[2] = 1'b1;
        #1 sample();
        start_clock();

        // copy 1 in the middle of a low phase, then all released at different times
        repeat (2) @(posedge clk);
        #(PERIOD_NS * 0.7);
        rst_n[1] = 1'b0;
        watched[1] = 1'b1;
        #1 sample();

        repeat (3) @(posedge clk);
        #(PERIOD_NS * 0.3) rst_n[0] = 1'b1;
        #(PERIOD_NS * 0.4) rst_n[1] = 1'b1;
        @(posedge clk);
        #(PERIOD_NS * 0.6) rst_n[2] = 1'b1;

        repeat (CYCLES_AFTER) @(posedge clk);
        #1;
        $display("checks = %0d", checks);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
