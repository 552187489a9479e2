`timescale 1ns/1ps
// Controller in the transistor loop

module loop_ctrl #(
    parameter int BAND = 0,
    // 1: leave BAND unwritten, so the controller runs its whole search from reset
    parameter bit SEARCH = 1'b0
) (
    input  logic clk_logic,
    input  logic rst,
    input  logic q1,
    input  logic q2,
    input  logic q3,
    input  logic q4,
    input  logic q5,
    input  logic q6,
    input  logic q7,
    input  logic q8,
    input  logic q8e,
    input  logic q8l,
    input  logic vc_lo,
    input  logic vc_hi,
    input  logic dcc_hi,
    output logic band0,
    output logic band1,
    output logic band2,
    output logic pfd_en,
    output logic pre_hi,
    output logic pre_lo,
    output logic code0,
    output logic code1,
    output logic code2,
    output logic code3,
    output logic code4,
    output logic code5,
    output logic trim0,
    output logic trim1,
    output logic trim2,
    output logic trim3,
    output logic trim4,
    output logic lock,
    output logic range_high,
    output logic state0,
    output logic state1,
    output logic state2,
    output logic state3
);

    localparam logic [3:0] ADDR_CONTROL = 4'h0;
    localparam logic [3:0] ADDR_SEQUENCE = 4'h2;
    localparam logic [3:0] ADDR_BAND = 4'h3;

    // Write BAND, then CONTROL, once the reset synchroniser has let go
    localparam logic [2:0] STEP_BAND = 3'd3;
    localparam logic [2:0] STEP_CONTROL = 3'd4;

    logic rst_n;
    logic [2:0] step;
    logic [3:0] reg_addr;
    logic [7:0] reg_wdata, reg_rdata;
    logic reg_we;
    logic [2:0] band;
    logic [5:0] code [4];
    logic [4:0] trim [4];
    logic lol, range_low, lock_fail;

    assign rst_n = !rst;

    always_ff @(posedge clk_logic or negedge rst_n) begin
        if (!rst_n) begin
            step <= '0;
        end else if (step != STEP_CONTROL + 3'd1) begin
            step <= step + 3'd1;
        end
    end

    // Fix the band and restart, as bring-up firmware does, or only start the search
    always_comb begin
        reg_we = 1'b0;
        reg_addr = ADDR_SEQUENCE;
        reg_wdata = '0;
        if (step == STEP_BAND && !SEARCH) begin
            reg_we = 1'b1;
            reg_addr = ADDR_BAND;
            reg_wdata = {4'b0000, 1'b1, 3'(BAND)};
        end else if (step == STEP_CONTROL) begin
            reg_we = 1'b1;
            reg_addr = ADDR_CONTROL;
            reg_wdata = 8'b0000_0111;
        end
    end

    coupe_ctrl controller (
        .clk_logic(clk_logic),
        .rst_n(rst_n),
        .q({q8, q7, q6, q5, q4, q3, q2, q1}),
        .q8_early(q8e),
        .q8_late(q8l),
        .vc_lo(vc_lo),
        .vc_hi(vc_hi),
        .dcc_hi({3'b000, dcc_hi}),
        .reg_addr(reg_addr),
        .reg_wdata(reg_wdata),
        .reg_we(reg_we),
        .band(band),
        .pfd_en(pfd_en),
        .pre_hi(pre_hi),
        .pre_lo(pre_lo),
        .code0(code[0]),
        .code1(code[1]),
        .code2(code[2]),
        .code3(code[3]),
        .trim0(trim[0]),
        .trim1(trim[1]),
        .trim2(trim[2]),
        .trim3(trim[3]),
        .lock(lock),
        .lol(lol),
        .range_low(range_low),
        .range_high(range_high),
        .lock_fail(lock_fail),
        .reg_rdata(reg_rdata)
    );

    assign {band2, band1, band0} = band;
    assign {code5, code4, code3, code2, code1, code0} = code[0];
    assign {trim4, trim3, trim2, trim1, trim0} = trim[0];

    // Read the sequencer state back through SEQUENCE
    assign {state3, state2, state1, state0} = reg_rdata[3:0];

endmodule
