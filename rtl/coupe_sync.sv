`timescale 1ns/1ps
// Two-flop synchroniser

module coupe_sync #(
    parameter int WIDTH = 1
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] d,
    output logic [WIDTH-1:0] q
);

    logic [WIDTH-1:0] stage;

    // Each bit is synchronised alone, so a word that changes near the clock edge can mix two
    // samples. Readers vote over several samples or wait for a flag to hold for that reason.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            stage <= '0;
            q <= '0;
        end else begin
            stage <= d;
            q <= stage;
        end
    end

endmodule
