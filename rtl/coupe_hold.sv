`timescale 1ns/1ps
// Window flag filter

module coupe_hold #(
    parameter int HOLD = 8
) (
    input  logic clk,
    input  logic rst_n,
    input  logic flag,
    output logic held
);

    localparam int WIDTH = $clog2(HOLD + 1);
    localparam logic [WIDTH-1:0] FULL = WIDTH'(HOLD);

    logic [WIDTH-1:0] run;

    // Count consecutive high samples, clear on any low one
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            run <= '0;
        end else if (!flag) begin
            run <= '0;
        end else if (run != FULL) begin
            run <= run + 1'b1;
        end
    end

    assign held = (run == FULL);

endmodule
