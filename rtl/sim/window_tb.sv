`timescale 1ns/1ps
// Sequencer fine window check

module window_tb;

    parameter int WINDOW_COUNT = 4;

    localparam int LOOP_SETTLE = 32;
    localparam int VOTES = 3;
    localparam int LOCK_COUNT = 16;
    localparam int LOCK_TIMEOUT = 64;
    localparam int START_LIMIT = 200;
    localparam logic [3:0] STATE_SETTLE = 4'd7;
    localparam logic [3:0] STATE_HARMONIC = 4'd8;
    localparam logic [3:0] STATE_LOCK_WAIT = 4'd9;
    localparam logic [3:0] STATE_LOCKED = 4'd10;

    localparam logic [8:1] CORRECT = 8'b1111_0000;
    localparam logic [8:1] WRONG = 8'b1111_0001;

    // Window readings of tap 8
    localparam int OUTSIDE = 0;
    localparam int SHORT_RUNS = 1;
    localparam int INSIDE = 2;
    localparam int ONE_SHORT = 3;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic restart = 1'b0;
    logic [8:1] q = CORRECT;
    logic q8_early = 1'b0;
    logic q8_late = 1'b0;
    int failures = 0;
    int lock_rises = 0;

    wire [2:0] band;
    wire pfd_en, pre_hi, pre_lo, lock, lol, range_low, range_high, lock_fail;
    wire [3:0] state_code;
    wire [1:0] fail_count;

    // A correct pattern that reads short, so the close passes and no harmonic is seen. A wrong one
    // that is not harmonic is read only in the lock wait.
    coupe_seq #(
        .LOOP_SETTLE(LOOP_SETTLE),
        .WINDOW_COUNT(WINDOW_COUNT),
        .VOTES(VOTES),
        .LOCK_COUNT(LOCK_COUNT),
        .LOCK_TIMEOUT(LOCK_TIMEOUT)
    ) dut (
        .clk(clk), .rst_n(rst_n), .enable(1'b1), .restart(restart), .relock(1'b1),
        .lol_clear(1'b0), .band_fixed(1'b1), .band_set(3'd3), .q(q),
        .q8_early(q8_early), .q8_late(q8_late), .vc_lo_held(1'b0), .vc_hi_held(1'b0),
        .band(band), .pfd_en(pfd_en), .pre_hi(pre_hi), .pre_lo(pre_lo), .lock(lock), .lol(lol),
        .range_low(range_low), .range_high(range_high), .lock_fail(lock_fail),
        .state_code(state_code), .fail_count(fail_count)
    );

    always #5 clk = ~clk;
    always @(posedge lock) lock_rises++;

    task automatic set_window(input logic in_window);
        q8_early = 1'b0;
        q8_late = in_window;
    endtask

    task automatic expect_count(input string name, input int value, input int wanted);
        if (value != wanted) begin
            $display("FAIL %s is %0d, expected %0d", name, value, wanted);
            failures++;
        end
    endtask

    // Start the close again after a lock
    task automatic restart_close();
        restart = 1'b1;
        @(negedge clk);
        restart = 1'b0;
    endtask

    // Run one closure with the window read as MODE and count its cycles in each state
    task automatic closure(input int mode, input string name, output int settle,
                           output int harmonic, output int waiting);
        int run;
        logic [3:0] last;
        settle = 0;
        harmonic = 0;
        waiting = 0;
        set_window(1'b0);

        // Give up on a sequencer that never closes the loop again
        run = 0;
        while (state_code != STATE_SETTLE && run < START_LIMIT) begin
            @(negedge clk);
            run++;
        end
        if (state_code != STATE_SETTLE) begin
            $display("FAIL %s: no settle within %0d cycles, state %0d", name, START_LIMIT,
                state_code);
            failures++;
            return;
        end

        // Hold each reading for one sample, inputs change at the falling edge
        run = 0;
        last = state_code;
        while (state_code == STATE_SETTLE || state_code == STATE_HARMONIC
                || state_code == STATE_LOCK_WAIT) begin
            if (state_code != last) run = 0;
            last = state_code;
            q = CORRECT;
            case (mode)
                INSIDE: set_window(1'b1);
                SHORT_RUNS: begin
                    if (state_code == STATE_SETTLE) begin
                        set_window(run % WINDOW_COUNT != WINDOW_COUNT - 1);
                    end else if (state_code == STATE_LOCK_WAIT) begin
                        set_window(run % LOCK_COUNT != LOCK_COUNT - 1);
                    end else begin
                        set_window(1'b0);
                    end
                end
                ONE_SHORT: begin
                    // One wrong pattern leaves one sample too few correct at the timeout
                    set_window(1'b0);
                    if (state_code == STATE_LOCK_WAIT && run == LOCK_TIMEOUT - LOCK_COUNT) begin
                        q = WRONG;
                    end
                end
                default: set_window(1'b0);
            endcase
            if (state_code == STATE_SETTLE) settle++;
            if (state_code == STATE_HARMONIC) harmonic++;
            if (state_code == STATE_LOCK_WAIT) waiting++;
            run++;
            @(negedge clk);
        end
        q = CORRECT;
        $display("window_tb: %s: settle %0d, harmonic read %0d, lock wait %0d cycles, lock %b",
            name, settle, harmonic, waiting, lock);
    endtask

    initial begin
        int settle, harmonic, waiting;

        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        $display("window_tb: WINDOW_COUNT %0d, LOOP_SETTLE %0d, LOCK_COUNT %0d", WINDOW_COUNT,
            LOOP_SETTLE, LOCK_COUNT);

        // Correct pattern with tap 8 outside the window, which locks on the timeout
        closure(OUTSIDE, "outside", settle, harmonic, waiting);
        expect_count("outside settle", settle, LOOP_SETTLE);
        expect_count("outside lock wait", waiting, LOCK_TIMEOUT);
        expect_count("lock rises after outside", lock_rises, 1);
        expect_count("band after outside", band, 3);
        restart_close();

        // Runs inside one sample too short to end the settle or to count an early lock
        closure(SHORT_RUNS, "short runs", settle, harmonic, waiting);
        expect_count("short runs settle", settle, LOOP_SETTLE);
        expect_count("short runs lock wait", waiting, LOCK_TIMEOUT);
        expect_count("lock rises after short runs", lock_rises, 2);
        restart_close();

        // Correct patterns one sample too few at the timeout
        closure(ONE_SHORT, "one short", settle, harmonic, waiting);
        expect_count("one short lock wait", waiting, LOCK_TIMEOUT);
        expect_count("lock rises after one short", lock_rises, 2);
        expect_count("failed attempts", fail_count, 1);

        // Tap 8 inside from the start of the settle
        closure(INSIDE, "inside", settle, harmonic, waiting);
        expect_count("inside settle", settle, WINDOW_COUNT < LOOP_SETTLE ? WINDOW_COUNT : LOOP_SETTLE);
        expect_count("inside harmonic read", harmonic, VOTES);
        expect_count("inside lock wait", waiting, LOCK_COUNT);
        expect_count("lock rises after inside", lock_rises, 3);
        expect_count("state after inside", state_code, STATE_LOCKED);
        expect_count("failed attempts after inside", fail_count, 0);

        // Leave the window while locked, which keeps the lock bit
        set_window(1'b0);
        repeat (2 * LOCK_COUNT) @(negedge clk);
        expect_count("lock outside the window", lock, 1);
        expect_count("lol outside the window", lol, 0);

        $display("window_tb: failures = %0d", failures);
        $finish;
    end

endmodule
