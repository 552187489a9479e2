`timescale 1ns/1ps
// Register block

module coupe_regs (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,

    output logic       enable,
    output logic       relock,
    output logic       restart,
    output logic       trim_start,
    output logic       lol_clear,
    output logic       band_fixed,
    output logic [2:0] band_set,

    input  logic       lock,
    input  logic       lol,
    input  logic       range_low,
    input  logic       range_high,
    input  logic       lock_fail,
    input  logic [2:0] band,
    input  logic [3:0] state_code,
    input  logic [1:0] fail_count,
    input  logic       vc_lo_held,
    input  logic       vc_hi_held,
    input  logic       trim_busy,
    input  logic       trim_done,
    input  logic       trim_write,
    input  logic [1:0] trim_lane,
    input  logic [4:0] trim_value,

    output logic [5:0] code0,
    output logic [5:0] code1,
    output logic [5:0] code2,
    output logic [5:0] code3,
    output logic [4:0] trim0,
    output logic [4:0] trim1,
    output logic [4:0] trim2,
    output logic [4:0] trim3
);

    localparam logic [3:0] ADDR_CONTROL  = 4'h0;
    localparam logic [3:0] ADDR_STATUS   = 4'h1;
    localparam logic [3:0] ADDR_SEQUENCE = 4'h2;
    localparam logic [3:0] ADDR_BAND     = 4'h3;
    localparam logic [3:0] ADDR_CODE0    = 4'h4;
    localparam logic [3:0] ADDR_CODE1    = 4'h5;
    localparam logic [3:0] ADDR_CODE2    = 4'h6;
    localparam logic [3:0] ADDR_CODE3    = 4'h7;
    localparam logic [3:0] ADDR_TRIM0    = 4'h8;
    localparam logic [3:0] ADDR_TRIM1    = 4'h9;
    localparam logic [3:0] ADDR_TRIM2    = 4'hA;
    localparam logic [3:0] ADDR_TRIM3    = 4'hB;
    localparam logic [4:0] TRIM_RESET    = 5'd16;

    logic write_control, write_status;
    logic [1:0] unused_wdata;

    assign unused_wdata = reg_wdata[7:6];

    assign write_control = reg_we && reg_addr == ADDR_CONTROL;
    assign write_status = reg_we && reg_addr == ADDR_STATUS;

    // Control, codes and trims
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable <= 1'b1;
            relock <= 1'b1;
            restart <= 1'b0;
            trim_start <= 1'b0;
            lol_clear <= 1'b0;
            band_fixed <= 1'b0;
            band_set <= 3'd0;
            code0 <= 6'd0;
            code1 <= 6'd0;
            code2 <= 6'd0;
            code3 <= 6'd0;
            trim0 <= TRIM_RESET;
            trim1 <= TRIM_RESET;
            trim2 <= TRIM_RESET;
            trim3 <= TRIM_RESET;
        end else begin
            restart <= write_control && reg_wdata[1];
            trim_start <= write_control && reg_wdata[3];
            lol_clear <= write_status && reg_wdata[1];

            if (write_control) begin
                enable <= reg_wdata[0];
                relock <= reg_wdata[2];
            end

            if (reg_we) begin
                case (reg_addr)
                    ADDR_BAND: begin
                        band_fixed <= reg_wdata[3];
                        band_set <= reg_wdata[2:0];
                    end
                    ADDR_CODE0: code0 <= reg_wdata[5:0];
                    ADDR_CODE1: code1 <= reg_wdata[5:0];
                    ADDR_CODE2: code2 <= reg_wdata[5:0];
                    ADDR_CODE3: code3 <= reg_wdata[5:0];
                    ADDR_TRIM0: trim0 <= reg_wdata[4:0];
                    ADDR_TRIM1: trim1 <= reg_wdata[4:0];
                    ADDR_TRIM2: trim2 <= reg_wdata[4:0];
                    ADDR_TRIM3: trim3 <= reg_wdata[4:0];
                    default: ;
                endcase
            end

            // The running trim search owns its lane and wins over a register write
            if (trim_write) begin
                case (trim_lane)
                    2'd0: trim0 <= trim_value;
                    2'd1: trim1 <= trim_value;
                    2'd2: trim2 <= trim_value;
                    default: trim3 <= trim_value;
                endcase
            end
        end
    end

    // Read back
    always_comb begin
        case (reg_addr)
            ADDR_CONTROL:  reg_rdata = {2'b00, trim_done, trim_busy, 1'b0, relock, 1'b0, enable};
            ADDR_STATUS:   reg_rdata = {band, lock_fail, range_high, range_low, lol, lock};
            ADDR_SEQUENCE: reg_rdata = {vc_hi_held, vc_lo_held, fail_count, state_code};
            ADDR_BAND:     reg_rdata = {4'b0000, band_fixed, band_set};
            ADDR_CODE0:    reg_rdata = {2'b00, code0};
            ADDR_CODE1:    reg_rdata = {2'b00, code1};
            ADDR_CODE2:    reg_rdata = {2'b00, code2};
            ADDR_CODE3:    reg_rdata = {2'b00, code3};
            ADDR_TRIM0:    reg_rdata = {3'b000, trim0};
            ADDR_TRIM1:    reg_rdata = {3'b000, trim1};
            ADDR_TRIM2:    reg_rdata = {3'b000, trim2};
            ADDR_TRIM3:    reg_rdata = {3'b000, trim3};
            default:       reg_rdata = 8'h00;
        endcase
    end

endmodule
