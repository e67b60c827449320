`timescale 1ps/1ps
`default_nettype none

// Outer 2:1 stage of the serializer, from 16-bit words at clk_word to 8-bit groups at clk_half.
module viepp_tx_serializer #(
    parameter int LANES = 17
) (
    input  logic                  clk_word,
    input  logic                  clk_half,
    input  logic                  word_rst_n,
    input  logic                  half_rst_n,
    input  logic [LANES-1:0][15:0] words,
    output logic [LANES-1:0][7:0]  stream
);

    // WORD DOMAIN
    logic [LANES-1:0][15:0] word_q;
    logic                   word_toggle;

    always_ff @(posedge clk_word or negedge word_rst_n) begin
        if (!word_rst_n) begin
            word_q      <= '0;
            word_toggle <= 1'b0;
        end else begin
            word_q      <= words;
            word_toggle <= ~word_toggle;
        end
    end

    // HALF-RATE PHASE
    // The toggle is sampled on falling edges of clk_half, a quarter word away from its change,
    // so the rising edge that coincides with clk_word never reads word_q or the toggle.
    logic toggle_seen;
    logic first_half;

    always_ff @(negedge clk_half or negedge half_rst_n) begin
        if (!half_rst_n) begin
            toggle_seen <= 1'b0;
            first_half  <= 1'b0;
        end else begin
            toggle_seen <= word_toggle;
            first_half  <= word_toggle != toggle_seen;
        end
    end

    // GROUP OUTPUT
    logic [LANES-1:0][7:0] lower_half, upper_half, upper_hold;

    for (genvar b = 0; b < LANES; b++) begin : halves
        assign lower_half[b] = word_q[b][7:0];
        assign upper_half[b] = word_q[b][15:8];
    end

    always_ff @(posedge clk_half or negedge half_rst_n) begin
        if (!half_rst_n) begin
            stream     <= '0;
            upper_hold <= '0;
        end else if (first_half) begin
            stream     <= lower_half;
            upper_hold <= upper_half;
        end else begin
            stream <= upper_hold;
        end
    end

endmodule

`default_nettype wire
