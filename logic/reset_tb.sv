`timescale 1ns/1ps
// Controller reset testbench

module reset_tb;

    localparam real HALF_PERIOD = 6.667;

    logic clk_logic = 1'b0;
    logic rst_n = 1'b0;
    logic [8:1] q = 8'b1111_0000;
    logic q8_early = 1'b0;
    logic q8_late = 1'b1;
    logic vc_lo = 1'b0;
    logic vc_hi = 1'b0;
    logic [3:0] dcc_hi = 4'b0101;
    logic [3:0] reg_addr = 4'h0;
    logic [7:0] reg_wdata = 8'h00;
    logic reg_we = 1'b0;

    wire [2:0] band;
    wire pfd_en, pre_hi, pre_lo;
    wire [5:0] code0, code1, code2, code3;
    wire [4:0] trim0, trim1, trim2, trim3;
    wire lock, lol, range_low, range_high, lock_fail;
    wire [7:0] reg_rdata;

    coupe_ctrl dut (
        .clk_logic(clk_logic),
        .rst_n(rst_n),
        .q(q),
        .q8_early(q8_early),
        .q8_late(q8_late),
        .vc_lo(vc_lo),
        .vc_hi(vc_hi),
        .dcc_hi(dcc_hi),
        .reg_addr(reg_addr),
        .reg_wdata(reg_wdata),
        .reg_we(reg_we),
        .band(band),
        .pfd_en(pfd_en),
        .pre_hi(pre_hi),
        .pre_lo(pre_lo),
        .code0(code0),
        .code1(code1),
        .code2(code2),
        .code3(code3),
        .trim0(trim0),
        .trim1(trim1),
        .trim2(trim2),
        .trim3(trim3),
        .lock(lock),
        .lol(lol),
        .range_low(range_low),
        .range_high(range_high),
        .lock_fail(lock_fail),
        .reg_rdata(reg_rdata)
    );

    always #(HALF_PERIOD) clk_logic = ~clk_logic;

    // Print every output in binary so that x and z show
    task automatic sample(input string phase);
        $display("sample %s band=%b pfd_en=%b pre_hi=%b pre_lo=%b code0=%b code1=%b code2=%b code3=%b trim0=%b trim1=%b trim2=%b trim3=%b lock=%b lol=%b range_low=%b range_high=%b lock_fail=%b reg_rdata=%b",
            phase, band, pfd_en, pre_hi, pre_lo, code0, code1, code2, code3, trim0, trim1, trim2,
            trim3, lock, lol, range_low, range_high, lock_fail, reg_rdata);
    endtask

    initial begin
        // Hold reset with every input driven
        repeat (4) @(negedge clk_logic);
        sample("reset");

        // Release between edges and step the read address
        rst_n = 1'b1;
        for (int address = 0; address < 16; address++) begin
            reg_addr = address[3:0];
            @(negedge clk_logic);
            sample("run");
        end

        $display("done");
        $finish;
    end

endmodule
