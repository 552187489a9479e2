`timescale 1ns/1ps
// Lane duty trim

module coupe_trim #(
    parameter int SETTLE = 200,
    parameter int VOTES = 3
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic [3:0] dcc_hi,
    output logic       busy,
    output logic       done,
    output logic       trim_write,
    output logic [1:0] trim_lane,
    output logic [4:0] trim_value
);

    typedef enum logic [1:0] {
        TRIM_IDLE   = 2'd0,
        TRIM_SETTLE = 2'd1,
        TRIM_READ   = 2'd2,
        TRIM_NEXT   = 2'd3
    } trim_state_t;

    localparam int TIMER_WIDTH = $clog2(SETTLE + 1);
    localparam int VOTE_WIDTH = $clog2(VOTES + 1);
    localparam logic [TIMER_WIDTH-1:0] SETTLE_WAIT = TIMER_WIDTH'(SETTLE - 1);
    localparam logic [VOTE_WIDTH-1:0] VOTE_LAST = VOTE_WIDTH'(VOTES - 1);
    localparam logic [4:0] MIDSCALE = 5'b10000;

    trim_state_t state;
    logic [1:0] lane;
    logic [2:0] bit_index;
    logic [4:0] code;
    logic [TIMER_WIDTH-1:0] timer;
    logic [VOTE_WIDTH-1:0] votes, samples, vote_total;
    logic high_now, majority_high;
    logic [4:0] trial_bit, kept;

    assign high_now = dcc_hi[lane];
    assign vote_total = votes + VOTE_WIDTH'(high_now);
    assign majority_high = (2 * int'(vote_total) > VOTES);
    assign trial_bit = 5'b00001 << bit_index;

    // Drop the trial bit when the lane reads above 50%, because a higher code raises duty
    assign kept = majority_high ? (code & ~trial_bit) : code;

    // Search each lane in turn
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= TRIM_IDLE;
            lane <= 2'd0;
            bit_index <= 3'd4;
            code <= MIDSCALE;
            timer <= '0;
            votes <= '0;
            samples <= '0;
            done <= 1'b0;
        end else begin
            case (state)
                TRIM_IDLE: begin
                    if (start) begin
                        lane <= 2'd0;
                        bit_index <= 3'd4;
                        code <= MIDSCALE;
                        timer <= SETTLE_WAIT;
                        done <= 1'b0;
                        state <= TRIM_SETTLE;
                    end
                end

                TRIM_SETTLE: begin
                    if (timer == '0) begin
                        votes <= '0;
                        samples <= '0;
                        state <= TRIM_READ;
                    end else begin
                        timer <= timer - 1'b1;
                    end
                end

                TRIM_READ: begin
                    if (samples != VOTE_LAST) begin
                        votes <= vote_total;
                        samples <= samples + 1'b1;
                    end else if (bit_index == 3'd0) begin
                        code <= kept;
                        state <= TRIM_NEXT;
                    end else begin
                        code <= kept | (trial_bit >> 1);
                        bit_index <= bit_index - 3'd1;
                        timer <= SETTLE_WAIT;
                        state <= TRIM_SETTLE;
                    end
                end

                TRIM_NEXT: begin
                    if (lane == 2'd3) begin
                        done <= 1'b1;
                        state <= TRIM_IDLE;
                    end else begin
                        lane <= lane + 2'd1;
                        bit_index <= 3'd4;
                        code <= MIDSCALE;
                        timer <= SETTLE_WAIT;
                        state <= TRIM_SETTLE;
                    end
                end

                default: begin
                    state <= TRIM_IDLE;
                end
            endcase
        end
    end

    assign busy = (state != TRIM_IDLE);
    assign trim_write = busy;
    assign trim_lane = lane;
    assign trim_value = code;

endmodule
