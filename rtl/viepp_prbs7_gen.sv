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
    logic [22:0] stream;                               // the state oldest first, then the word

    // One gate a bit, because Icarus runs a looped function far slower than plain nets.
    assign stream[6:0] = {state[0], state[1], state[2], state[3], state[4], state[5], state[6]};

    for (genvar i = 0; i < 16; i++) begin : advance
        assign stream[i+7] = stream[i] ^ stream[i+1];
    end

    // The newest seven bits are the next state, newest in bit 0.
    assign bits       = stream[22:7];
    assign state_next = {bits[9], bits[10], bits[11], bits[12], bits[13], bits[14], bits[15]};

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
