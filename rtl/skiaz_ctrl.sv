// valid masks the decision made at the edge that applies a new speed, since the
// slice enables switch while its latch evaluates. The speed-change bench found that
// decision and every later one right at each corner, so the mask is a margin.
// RESET_MASK must exceed CHANGE_MASK: reset drops speed at any point in a cycle.
module skiaz_ctrl #(
    parameter int CHANGE_MASK = 1,
    parameter int RESET_MASK = 3
) (
    input  logic clk,
    input  logic rst_n,
    input  logic speed_req,
    input  logic q,
    output logic speed,
    output logic result,
    output logic valid,
    output logic rise,
    output logic fall
);

    localparam int HOLD_MAX = CHANGE_MASK > RESET_MASK ? CHANGE_MASK : RESET_MASK;
    localparam int HOLD_BITS = $clog2(HOLD_MAX + 1);

    logic speed_meta;
    logic [HOLD_BITS-1:0] hold;
    logic masked;

    assign masked = hold != '0;

    // q is the comparator's register, clocked half a cycle earlier, so it is
    // sampled here without a synchronizer; speed_req is asynchronous
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            speed_meta <= 1'b0;
            speed <= 1'b0;
            hold <= HOLD_BITS'(RESET_MASK);
            result <= 1'b0;
            valid <= 1'b0;
            rise <= 1'b0;
            fall <= 1'b0;
        end else begin
            speed_meta <= speed_req;
            speed <= speed_meta;

            // decision of the previous edge
            result <= q;
            valid <= !masked;
            rise <= !masked && valid && q && !result;
            fall <= !masked && valid && !q && result;

            // a change inside a longer reset mask must not shorten it
            if (speed_meta != speed && hold <= HOLD_BITS'(CHANGE_MASK))
                hold <= HOLD_BITS'(CHANGE_MASK);
            else if (masked)
                hold <= hold - 1'b1;
        end
    end

endmodule
