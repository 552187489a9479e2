`timescale 1ns/1ps
// COUPE controller

module coupe_ctrl #(
    parameter int PRESET_SETTLE = 16,
    parameter int BAND_SETTLE = 4,
    parameter int VOTES = 3,
    parameter int CLOSE_TRIES = 4,
    parameter int LOOP_SETTLE = 32,
    parameter int WINDOW_COUNT = 4,
    parameter int LOCK_COUNT = 16,
    parameter int LOCK_TIMEOUT = 64,
    parameter int LOSS_COUNT = 4,
    parameter int WINDOW_HOLD = 8,
    parameter int FAIL_LIMIT = 3,
    parameter int TRIM_SETTLE = 200
) (
    input  logic       clk_logic,
    input  logic       rst_n,
    input  logic [8:1] q,
    input  logic       q8_early,
    input  logic       q8_late,
    input  logic       vc_lo,
    input  logic       vc_hi,
    input  logic [3:0] dcc_hi,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [2:0] band,
    output logic       pfd_en,
    output logic       pre_hi,
    output logic       pre_lo,
    output logic [5:0] code0,
    output logic [5:0] code1,
    output logic [5:0] code2,
    output logic [5:0] code3,
    output logic [4:0] trim0,
    output logic [4:0] trim1,
    output logic [4:0] trim2,
    output logic [4:0] trim3,
    output logic       lock,
    output logic       lol,
    output logic       range_low,
    output logic       range_high,
    output logic       lock_fail,
    output logic [7:0] reg_rdata
);

    logic rst_sync_n;
    logic [8:1] q_sync;
    logic q8_early_sync, q8_late_sync;
    logic vc_lo_sync, vc_hi_sync, vc_lo_held, vc_hi_held;
    logic [3:0] dcc_hi_sync;
    logic enable, relock, restart, trim_start, lol_clear;
    logic band_fixed;
    logic [2:0] band_set;
    logic trim_busy, trim_done, trim_write;
    logic [1:0] trim_lane;
    logic [4:0] trim_value;
    logic [3:0] state_code;
    logic [1:0] fail_count;

    coupe_reset_sync reset_sync (
        .clk(clk_logic),
        .rst_n(rst_n),
        .rst_sync_n(rst_sync_n)
    );

    // Bring the analog flags into clk_logic
    coupe_sync #(.WIDTH(16)) input_sync (
        .clk(clk_logic),
        .rst_n(rst_sync_n),
        .d({q, q8_early, q8_late, vc_lo, vc_hi, dcc_hi}),
        .q({q_sync, q8_early_sync, q8_late_sync, vc_lo_sync, vc_hi_sync, dcc_hi_sync})
    );

    // Ignore window flags that chatter on the vctrl ripple
    coupe_hold #(.HOLD(WINDOW_HOLD)) vc_lo_filter (
        .clk(clk_logic),
        .rst_n(rst_sync_n),
        .flag(vc_lo_sync),
        .held(vc_lo_held)
    );

    coupe_hold #(.HOLD(WINDOW_HOLD)) vc_hi_filter (
        .clk(clk_logic),
        .rst_n(rst_sync_n),
        .flag(vc_hi_sync),
        .held(vc_hi_held)
    );

    coupe_seq #(
        .PRESET_SETTLE(PRESET_SETTLE),
        .BAND_SETTLE(BAND_SETTLE),
        .VOTES(VOTES),
        .CLOSE_TRIES(CLOSE_TRIES),
        .LOOP_SETTLE(LOOP_SETTLE),
        .WINDOW_COUNT(WINDOW_COUNT),
        .LOCK_COUNT(LOCK_COUNT),
        .LOCK_TIMEOUT(LOCK_TIMEOUT),
        .LOSS_COUNT(LOSS_COUNT),
        .FAIL_LIMIT(FAIL_LIMIT)
    ) sequencer (
        .clk(clk_logic),
        .rst_n(rst_sync_n),
        .enable(enable),
        .restart(restart),
        .relock(relock),
        .lol_clear(lol_clear),
        .band_fixed(band_fixed),
        .band_set(band_set),
        .q(q_sync),
        .q8_early(q8_early_sync),
        .q8_late(q8_late_sync),
        .vc_lo_held(vc_lo_held),
        .vc_hi_held(vc_hi_held),
        .band(band),
        .pfd_en(pfd_en),
        .pre_hi(pre_hi),
        .pre_lo(pre_lo),
        .lock(lock),
        .lol(lol),
        .range_low(range_low),
        .range_high(range_high),
        .lock_fail(lock_fail),
        .state_code(state_code),
        .fail_count(fail_count)
    );

    coupe_trim #(
        .SETTLE(TRIM_SETTLE),
        .VOTES(VOTES)
    ) duty_trim (
        .clk(clk_logic),
        .rst_n(rst_sync_n),
        .start(trim_start),
        .dcc_hi(dcc_hi_sync),
        .busy(trim_busy),
        .done(trim_done),
        .trim_write(trim_write),
        .trim_lane(trim_lane),
        .trim_value(trim_value)
    );

    coupe_regs registers (
        .clk(clk_logic),
        .rst_n(rst_sync_n),
        .reg_addr(reg_addr),
        .reg_wdata(reg_wdata),
        .reg_we(reg_we),
        .reg_rdata(reg_rdata),
        .enable(enable),
        .relock(relock),
        .restart(restart),
        .trim_start(trim_start),
        .lol_clear(lol_clear),
        .band_fixed(band_fixed),
        .band_set(band_set),
        .lock(lock),
        .lol(lol),
        .range_low(range_low),
        .range_high(range_high),
        .lock_fail(lock_fail),
        .band(band),
        .state_code(state_code),
        .fail_count(fail_count),
        .vc_lo_held(vc_lo_held),
        .vc_hi_held(vc_hi_held),
        .trim_busy(trim_busy),
        .trim_done(trim_done),
        .trim_write(trim_write),
        .trim_lane(trim_lane),
        .trim_value(trim_value),
        .code0(code0),
        .code1(code1),
        .code2(code2),
        .code3(code3),
        .trim0(trim0),
        .trim1(trim1),
        .trim2(trim2),
        .trim3(trim3)
    );

endmodule
