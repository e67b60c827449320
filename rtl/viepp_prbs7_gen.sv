`timescale 1ps/1ps

// PRBS7 source, sixteen bits a word clock, bit 0 first in time.
module viepp_prbs7_gen #(
    parameter logic [6:0] SEED = 7'h7f
) (
    input  logic        clk,
    input  logic        rst_n,
    output logic [15:0] word
);

    logic [6:0]  state, state_next;
    logic [15:0] bits;

    assign bits       = viepp_pkg::prbs7_word(state);
    assign state_next = viepp_pkg::prbs7_advance(state, 16);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= SEED;
            word  <= '0;
        end else begin
            state <= state_next;
            word  <= bits;
        end
    end

endmodule
