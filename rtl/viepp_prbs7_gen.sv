`timescale 1ps/1ps
`default_nettype none

// PRBS7 source, sixteen bits a word clock, bit 0 first in time.
module viepp_prbs7_gen #(
    parameter logic [6:0] SEED = 7'h7f
) (
    input  logic        clk,
    input  logic        rst_n,
    output logic [15:0] word
);

    // x[n] = x[n-7] ^ x[n-6], taken six bits at a time on whole vectors, because Icarus
    // re-evaluates a vector built bit by bit from separate assigns once for every bit.
    logic [6:0]  state, oldest_first;
    logic [5:0]  first, second;
    logic [3:0]  third;
    logic [15:0] bits;

    assign oldest_first = {state[0], state[1], state[2], state[3], state[4], state[5], state[6]};
    assign first        = oldest_first[5:0] ^ oldest_first[6:1];
    assign second       = {first[4:0], oldest_first[6]} ^ first;
    assign third        = {second[2:0], first[5]} ^ second[3:0];
    assign bits         = {third, second, first};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= SEED;
            word  <= '0;
        end else begin
            // the newest seven bits, newest in bit 0
            state <= {bits[9], bits[10], bits[11], bits[12], bits[13], bits[14], bits[15]};
            word  <= bits;
        end
    end

endmodule

`default_nettype wire
