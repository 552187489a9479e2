`timescale 1ns/1ps
// Start-up, band search and lock sequencer

module coupe_seq #(
    parameter int PRESET_SETTLE = 16,
    parameter int BAND_SETTLE = 4,
    parameter int VOTES = 3,
    parameter int CLOSE_TRIES = 4,
    parameter int LOOP_SETTLE = 32,
    parameter int WINDOW_COUNT = 4,
    parameter int LOCK_COUNT = 16,
    parameter int LOCK_TIMEOUT = 64,
    parameter int LOSS_COUNT = 4,
    parameter int FAIL_LIMIT = 3
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       restart,
    input  logic       relock,
    input  logic       lol_clear,
    input  logic       band_fixed,
    input  logic [2:0] band_set,
    input  logic [8:1] q,
    input  logic       q8_early,
    input  logic       q8_late,
    input  logic       vc_lo_held,
    input  logic       vc_hi_held,
    output logic [2:0] band,
    output logic       pfd_en,
    output logic       pre_hi,
    output logic       pre_lo,
    output logic       lock,
    output logic       lol,
    output logic       range_low,
    output logic       range_high,
    output logic       lock_fail,
    output logic [3:0] state_code,
    output logic [1:0] fail_count
);

    typedef enum logic [3:0] {
        IDLE          = 4'd0,
        RANGE_SETTLE  = 4'd1,
        RANGE_READ    = 4'd2,
        SEARCH_SETTLE = 4'd3,
        SEARCH_READ   = 4'd4,
        CLOSE_SETTLE  = 4'd5,
        CLOSE_READ    = 4'd6,
        SETTLE        = 4'd7,
        HARMONIC_READ = 4'd8,
        LOCK_WAIT     = 4'd9,
        LOCKED        = 4'd10,
        LOST          = 4'd11,
        STOPPED       = 4'd12,
        OPEN          = 4'd13,
        SLOW_SETTLE   = 4'd14,
        SLOW_READ     = 4'd15
    } state_t;

    localparam int LONGEST_WAIT = (LOCK_TIMEOUT > LOOP_SETTLE)
        ? ((LOCK_TIMEOUT > PRESET_SETTLE) ? LOCK_TIMEOUT : PRESET_SETTLE)
        : ((LOOP_SETTLE > PRESET_SETTLE) ? LOOP_SETTLE : PRESET_SETTLE);
    localparam int TIMER_WIDTH = $clog2(LONGEST_WAIT + 1);
    localparam int LONGEST_COUNT = (WINDOW_COUNT > LOCK_COUNT + LOSS_COUNT)
        ? WINDOW_COUNT : LOCK_COUNT + LOSS_COUNT;
    localparam int COUNT_WIDTH = $clog2(LONGEST_COUNT + 1);
    localparam int VOTE_WIDTH = $clog2(VOTES + 1);

    localparam logic [TIMER_WIDTH-1:0] PRESET_WAIT = TIMER_WIDTH'(PRESET_SETTLE - 1);
    localparam logic [TIMER_WIDTH-1:0] BAND_WAIT = TIMER_WIDTH'(BAND_SETTLE - 1);
    localparam logic [TIMER_WIDTH-1:0] LOOP_WAIT = TIMER_WIDTH'(LOOP_SETTLE - 1);
    localparam logic [TIMER_WIDTH-1:0] LOCK_WAIT_LIMIT = TIMER_WIDTH'(LOCK_TIMEOUT - 1);
    localparam logic [COUNT_WIDTH-1:0] WINDOW_LAST = COUNT_WIDTH'(WINDOW_COUNT - 1);
    localparam logic [COUNT_WIDTH-1:0] LOCK_LAST = COUNT_WIDTH'(LOCK_COUNT - 1);
    localparam logic [COUNT_WIDTH-1:0] LOSS_LAST = COUNT_WIDTH'(LOSS_COUNT - 1);
    localparam logic [VOTE_WIDTH-1:0] VOTE_LAST = VOTE_WIDTH'(VOTES - 1);
    localparam logic [1:0] FAIL_LAST = 2'(FAIL_LIMIT - 1);
    localparam logic [1:0] CLOSE_LAST = 2'(CLOSE_TRIES - 1);

    state_t state, state_n;
    logic [2:0] band_n, band_target, band_target_n;
    logic resume_range, resume_range_n;
    logic range_trial, range_trial_n;
    logic [TIMER_WIDTH-1:0] timer, timer_n;
    logic [COUNT_WIDTH-1:0] count, count_n, good_count, good_count_n;
    logic [VOTE_WIDTH-1:0] votes, votes_n, vote_total;
    logic [VOTE_WIDTH-1:0] far_votes, far_votes_n, far_total;
    logic [VOTE_WIDTH-1:0] samples, samples_n;
    logic [1:0] fail_count_n;
    logic [1:0] close_tries, close_tries_n;
    logic lock_n, lol_n, range_low_n, range_high_n, lock_fail_n;
    logic pfd_en_n, pre_hi_n, pre_lo_n, hi_wanted, lo_wanted;
    logic failed, moving;
    logic in_window, lock_sample;

    // Classify one pattern sample
    logic pattern_long, pattern_near, pattern_correct, pattern_harmonic, pattern_good;
    logic vote_in, far_in, vote_done, majority, far_majority;

    assign pattern_long = |(q[7:1] & ~q[8:2]);

    // A line up to one flop offset short of T reads long too, but only between taps 7 and 8
    assign pattern_near = q[7] && !q[8] && !(|(q[6:1] & ~q[7:2]));
    assign pattern_correct = !q[1] && !q[2] && q[6] && q[7];
    assign pattern_harmonic = q[3] || !q[5];
    assign far_in = (state == RANGE_READ || state == CLOSE_READ) && pattern_long && !pattern_near;
    assign pattern_good = pattern_correct && !vc_lo_held && !vc_hi_held;

    // Classify the fine window on tap 8
    assign in_window = !q8_early && q8_late;
    assign lock_sample = pattern_good && in_window;

    // Collect a majority vote in the read states
    always_comb begin
        case (state)
            RANGE_READ, SEARCH_READ, SLOW_READ, CLOSE_READ: vote_in = pattern_long;
            HARMONIC_READ: vote_in = pattern_harmonic;
            default: vote_in = 1'b0;
        endcase
    end

    assign vote_total = votes + VOTE_WIDTH'(vote_in);
    assign far_total = far_votes + VOTE_WIDTH'(far_in);
    assign vote_done = (samples == VOTE_LAST);
    assign majority = (2 * int'(vote_total) > VOTES);
    assign far_majority = (2 * int'(far_total) > VOTES);

    // Choose the next state
    always_comb begin
        state_n = state;
        band_n = band;
        band_target_n = band_target;
        resume_range_n = resume_range;
        range_trial_n = range_trial;
        timer_n = timer;
        count_n = count;
        good_count_n = '0;
        votes_n = '0;
        far_votes_n = '0;
        samples_n = '0;
        fail_count_n = fail_count;
        close_tries_n = close_tries;
        lock_n = lock;
        lol_n = lol && !lol_clear;
        range_low_n = range_low;
        range_high_n = range_high;
        lock_fail_n = lock_fail;
        failed = 1'b0;
        moving = 1'b0;

        if (state == RANGE_READ || state == SEARCH_READ || state == SLOW_READ
                || state == CLOSE_READ || state == HARMONIC_READ) begin
            votes_n = vote_done ? '0 : vote_total;
            far_votes_n = vote_done ? '0 : far_total;
            samples_n = vote_done ? '0 : samples + 1'b1;
        end

        if (!enable) begin
            state_n = IDLE;
            band_n = 3'd0;
            lock_n = 1'b0;
        end else if (restart) begin
            lock_n = 1'b0;
            lol_n = 1'b0;
            range_low_n = 1'b0;
            range_high_n = 1'b0;
            lock_fail_n = 1'b0;
            fail_count_n = '0;
            band_target_n = 3'd0;
            resume_range_n = 1'b1;
            state_n = OPEN;
        end else begin
            case (state)
                IDLE: begin
                    band_n = 3'd0;
                    lol_n = 1'b0;
                    range_low_n = 1'b0;
                    range_high_n = 1'b0;
                    lock_fail_n = 1'b0;
                    fail_count_n = '0;
                    timer_n = PRESET_WAIT;
                    if (band_fixed) begin
                        state_n = OPEN;
                    end else begin
                        state_n = RANGE_SETTLE;
                    end
                end

                OPEN: begin
                    band_n = band_target;
                    timer_n = PRESET_WAIT;
                    close_tries_n = '0;
                    if (resume_range) begin
                        state_n = RANGE_SETTLE;
                    end else begin
                        state_n = CLOSE_SETTLE;
                    end
                end

                RANGE_SETTLE, SEARCH_SETTLE, SLOW_SETTLE, CLOSE_SETTLE: begin
                    if (timer != '0) begin
                        timer_n = timer - 1'b1;
                    end else if (state == RANGE_SETTLE) begin
                        state_n = RANGE_READ;
                    end else if (state == SEARCH_SETTLE) begin
                        state_n = SEARCH_READ;
                    end else if (state == SLOW_SETTLE) begin
                        state_n = SLOW_READ;
                    end else begin
                        state_n = CLOSE_READ;
                    end
                end

                RANGE_READ: begin
                    if (vote_done) begin
                        // Close band 0 on a line that reads long by less than one tap. Its
                        // trial in LOCK_WAIT decides between lock and range_high.
                        range_trial_n = majority && !far_majority;
                        if (far_majority) begin
                            range_high_n = 1'b1;
                            state_n = STOPPED;
                        end else if (majority) begin
                            timer_n = LOOP_WAIT;
                            count_n = '0;
                            state_n = SETTLE;
                        end else begin
                            timer_n = PRESET_WAIT;
                            state_n = SEARCH_SETTLE;
                        end
                    end
                end

                // Read each band at the search level and close the first that reads long there.
                // Its lock then lies above that level by at most one band step, near the middle
                // of the window, where the slow preset would leave it next to vc_lo.
                SEARCH_READ: begin
                    if (vote_done) begin
                        if (majority) begin
                            timer_n = PRESET_WAIT;
                            close_tries_n = '0;
                            state_n = CLOSE_SETTLE;
                        end else if (band == 3'd7) begin
                            timer_n = PRESET_WAIT;
                            state_n = SLOW_SETTLE;
                        end else begin
                            band_n = band + 3'd1;
                            timer_n = BAND_WAIT;
                            state_n = SEARCH_SETTLE;
                        end
                    end
                end

                // Band 7 short at the search level can still hold the reference below it
                SLOW_READ: begin
                    if (vote_done) begin
                        if (majority) begin
                            timer_n = PRESET_WAIT;
                            close_tries_n = '0;
                            state_n = CLOSE_SETTLE;
                        end else begin
                            range_low_n = 1'b1;
                            state_n = STOPPED;
                        end
                    end
                end

                CLOSE_READ: begin
                    if (vote_done) begin
                        // A preset slower than designed reads long here until vctrl arrives, so
                        // the settle is repeated before the attempt fails. Such a preset can also
                        // let the search pass over the band that holds one period, so a band that
                        // still reads long is left for the next faster one. A fixed band 0 that
                        // reads long only between taps 7 and 8 is closed as a range trial, as the
                        // range check would close it.
                        if (majority && band_fixed && band == 3'd0 && !far_majority) begin
                            range_trial_n = 1'b1;
                            timer_n = LOOP_WAIT;
                            count_n = '0;
                            state_n = SETTLE;
                        end else if (majority && close_tries != CLOSE_LAST) begin
                            close_tries_n = close_tries + 1'b1;
                            timer_n = PRESET_WAIT;
                            state_n = CLOSE_SETTLE;
                        end else if (majority) begin
                            failed = 1'b1;
                            if (band != 3'd0) begin
                                band_target_n = band - 3'd1;
                                moving = 1'b1;
                            end
                        end else begin
                            range_trial_n = 1'b0;
                            timer_n = LOOP_WAIT;
                            count_n = '0;
                            state_n = SETTLE;
                        end
                    end
                end

                // Leave once tap 8 has read inside the fine window for WINDOW_COUNT samples in a row.
                // A harmonic lock (a line of 2 T) sits in the window too, so the read still follows.
                SETTLE: begin
                    count_n = in_window ? count + 1'b1 : '0;
                    if ((in_window && count == WINDOW_LAST) || timer == '0) begin
                        state_n = HARMONIC_READ;
                    end else begin
                        timer_n = timer - 1'b1;
                    end
                end

                HARMONIC_READ: begin
                    if (vote_done) begin
                        if (majority && range_trial) begin
                            // A trial's line that starts long runs to the slow end and can pass
                            // 1.5 T before a flag is held: band 0 cannot reach T.
                            range_high_n = 1'b1;
                            state_n = STOPPED;
                        end else if (majority) begin
                            failed = 1'b1;
                        end else begin
                            timer_n = LOCK_WAIT_LIMIT;
                            count_n = '0;
                            state_n = LOCK_WAIT;
                        end
                    end
                end

                // A loop still moving through the window reads correct but not inside, so only
                // samples that read both count toward an early lock. A loop that settles outside
                // the window (mismatch can put tap 8 there) locks at the timeout instead, once the
                // pattern alone has read good for LOCK_COUNT samples, and keeps its band.
                LOCK_WAIT: begin
                    count_n = lock_sample ? count + 1'b1 : '0;
                    good_count_n = !pattern_good ? '0 : (good_count == LOCK_LAST) ? good_count
                        : good_count + 1'b1;
                    if ((lock_sample && count == LOCK_LAST)
                            || (timer == '0 && pattern_good && good_count == LOCK_LAST)) begin
                        lock_n = 1'b1;
                        fail_count_n = '0;
                        count_n = '0;
                        state_n = LOCKED;
                    end else if (range_trial && (timer == '0 || vc_hi_held || vc_lo_held)) begin
                        // In a trial band 0 starts long of T. The detector's start latch then
                        // pairs each feedback edge with the next ref edge and drives vctrl to the
                        // slow end, so either held flag means that band 0 cannot reach T.
                        range_high_n = 1'b1;
                        state_n = STOPPED;
                    end else if (timer == '0 || vc_lo_held) begin
                        // A band chosen only through the flop setup time (band 7 at the slow
                        // preset) pins vctrl at the slow end. Leave it as soon as the flag is held
                        // rather than wait for the timeout.
                        if (band == 3'd7) begin
                            failed = 1'b1;
                        end else begin
                            band_target_n = band + 3'd1;
                            moving = 1'b1;
                        end
                    end else begin
                        timer_n = timer - 1'b1;
                    end
                end

                LOCKED: begin
                    count_n = pattern_correct ? '0 : count + 1'b1;
                    if (vc_lo_held || vc_hi_held) begin
                        lock_n = 1'b0;
                        lol_n = 1'b1;
                        if (!relock) begin
                            state_n = LOST;
                        end else if (vc_lo_held && band != 3'd7) begin
                            band_target_n = band + 3'd1;
                            moving = 1'b1;
                        end else if (vc_hi_held && !vc_lo_held && band != 3'd0) begin
                            band_target_n = band - 3'd1;
                            moving = 1'b1;
                        end else begin
                            band_target_n = 3'd0;
                            resume_range_n = 1'b1;
                            state_n = OPEN;
                        end
                    end else if (!pattern_correct && count == LOSS_LAST) begin
                        lock_n = 1'b0;
                        lol_n = 1'b1;
                        if (relock) begin
                            band_target_n = 3'd0;
                            resume_range_n = 1'b1;
                            state_n = OPEN;
                        end else begin
                            state_n = LOST;
                        end
                    end
                end

                LOST, STOPPED: begin
                end
            endcase

            // Count every band move or new search as a failed attempt while the band is fixed,
            // since the close is retried in the same band and would otherwise repeat forever.
            if (band_fixed && state != IDLE && (moving || state_n == OPEN)) begin
                failed = 1'b1;
            end

            // Count a failed attempt and leave for another band or a new search
            if (failed) begin
                fail_count_n = fail_count + 1'b1;
            end
            if (failed && fail_count == FAIL_LAST) begin
                lock_fail_n = 1'b1;
                state_n = STOPPED;
            end else if (moving) begin
                resume_range_n = 1'b0;
                state_n = OPEN;
            end else if (failed) begin
                band_target_n = 3'd0;
                resume_range_n = 1'b1;
                state_n = OPEN;
            end
        end

        // Close in the fixed band instead of a range check, search or band move
        if (band_fixed && state_n == OPEN) begin
            band_target_n = band_set;
            resume_range_n = 1'b0;
        end
    end

    // Drive the loop from the next state
    // pre_hi and pre_lo together select the search level. Change one enable at a time, so a move
    // between the fast and slow presets drops both for one cycle instead of passing through it.
    always_comb begin
        pfd_en_n = 1'b0;
        hi_wanted = 1'b0;
        lo_wanted = 1'b0;
        case (state_n)
            SETTLE, HARMONIC_READ, LOCK_WAIT, LOCKED, LOST: pfd_en_n = 1'b1;
            SEARCH_SETTLE, SEARCH_READ: {hi_wanted, lo_wanted} = 2'b11;
            SLOW_SETTLE, SLOW_READ: lo_wanted = 1'b1;
            default: hi_wanted = 1'b1;
        endcase
        pre_hi_n = hi_wanted;
        pre_lo_n = lo_wanted;
        if (hi_wanted != pre_hi && lo_wanted != pre_lo) begin
            pre_hi_n = hi_wanted && !pre_lo;
            pre_lo_n = lo_wanted && !pre_hi;
        end
    end

    // Register the sequencer
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            band <= 3'd0;
            band_target <= 3'd0;
            resume_range <= 1'b1;
            range_trial <= 1'b0;
            timer <= '0;
            count <= '0;
            good_count <= '0;
            votes <= '0;
            far_votes <= '0;
            samples <= '0;
            fail_count <= '0;
            close_tries <= '0;
            pfd_en <= 1'b0;
            pre_hi <= 1'b1;
            pre_lo <= 1'b0;
            lock <= 1'b0;
            lol <= 1'b0;
            range_low <= 1'b0;
            range_high <= 1'b0;
            lock_fail <= 1'b0;
        end else begin
            state <= state_n;
            band_target <= band_target_n;
            resume_range <= resume_range_n;
            range_trial <= range_trial_n;
            timer <= timer_n;
            count <= count_n;
            good_count <= good_count_n;
            votes <= votes_n;
            far_votes <= far_votes_n;
            samples <= samples_n;
            fail_count <= fail_count_n;
            close_tries <= close_tries_n;
            pfd_en <= pfd_en_n;
            pre_hi <= pre_hi_n;
            pre_lo <= pre_lo_n;
            lock <= lock_n;
            lol <= lol_n;
            range_low <= range_low_n;
            range_high <= range_high_n;
            lock_fail <= lock_fail_n;

            // Switching a bank unit kicks its node by up to a volt, so the band moves only while
            // the detector is held off.
            if (!pfd_en) begin
                band <= band_n;
            end
        end
    end

    assign state_code = state;

endmodule
