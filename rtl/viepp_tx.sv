`timescale 1ps/1ps
`default_nettype none

// Transmitting die of the slice: pattern sources, lane repair, 2:1 stage and sideband answers.
module viepp_tx
    import viepp_pkg::*;
#(
    parameter int LANES           = 17,
    parameter int SIDEBAND_DIVIDE = 4
) (
    input  logic                       clk_word,
    input  logic                       clk_half,
    input  logic                       rst_n,
    input  logic [LANES-2:0][15:0]     tx_word,
    output logic [LANES-1:0][7:0]      tx_stream,
    output logic [15:0]                segment_fn,
    output logic                       sb_out_clk,
    output logic                       sb_out_data,
    input  logic                       sb_in_clk,
    input  logic                       sb_in_data,
    output logic                       link_up
);

    localparam int SPARE = LANES - 1;

    // RESETS
    logic word_rst_n, half_rst_n;

    viepp_reset_sync reset_word (
        .clk        (clk_word),
        .rst_n      (rst_n),
        .sync_rst_n (word_rst_n)
    );

    viepp_reset_sync reset_half (
        .clk        (clk_half),
        .rst_n      (rst_n),
        .sync_rst_n (half_rst_n)
    );

    // SIDEBAND
    logic       route;
    logic [1:0] pattern;
    logic       repair_valid;
    logic [3:0] repair_index;

    viepp_tx_control #(.DIVIDE(SIDEBAND_DIVIDE)) control (
        .clk          (clk_word),
        .rst_n        (word_rst_n),
        .sb_in_clk    (sb_in_clk),
        .sb_in_data   (sb_in_data),
        .sb_out_clk   (sb_out_clk),
        .sb_out_data  (sb_out_data),
        .route        (route),
        .pattern      (pattern),
        .repair_valid (repair_valid),
        .repair_index (repair_index),
        .link_up      (link_up)
    );

    always_ff @(posedge clk_word or negedge word_rst_n) begin
        if (!word_rst_n) segment_fn <= SEGMENTS_LONG;
        else             segment_fn <= route == ROUTE_SHORT ? SEGMENTS_SHORT : SEGMENTS_LONG;
    end

    // PATTERN SOURCES
    // Each bit starts seven bits further along the sequence than the one below it.
    logic [LANES-1:0][15:0] prbs_word;

    for (genvar b = 0; b < LANES; b++) begin : prbs
        viepp_prbs7_gen #(.SEED(prbs7_advance(7'h7f, 7 * b))) generator (
            .clk   (clk_word),
            .rst_n (word_rst_n),
            .word  (prbs_word[b])
        );
    end

    logic [1:0] frame_index;

    always_ff @(posedge clk_word or negedge word_rst_n) begin
        if (!word_rst_n) frame_index <= '0;
        else             frame_index <= frame_index + 1'b1;
    end

    // LANE WORDS AND REPAIR
    logic [LANES-1:0][15:0] source, lane_word;

    always_comb begin
        for (int b = 0; b < LANES; b++) begin
            case (pattern)
                PATTERN_USER:  source[b] = b == SPARE ? 16'h0000 : tx_word[b];
                PATTERN_PRBS:  source[b] = prbs_word[b];
                PATTERN_ALIGN: source[b] = align_word(frame_index);
                default:       source[b] = 16'h0000;
            endcase
        end

        lane_word = source;
        if (repair_valid) begin
            lane_word[SPARE] = source[repair_index];
            lane_word[repair_index] = 16'h0000;
        end
    end

    // 2:1 STAGE
    viepp_tx_serializer #(.LANES(LANES)) serializer (
        .clk_word   (clk_word),
        .clk_half   (clk_half),
        .word_rst_n (word_rst_n),
        .half_rst_n (half_rst_n),
        .words      (lane_word),
        .stream     (tx_stream)
    );

endmodule

`default_nettype wire
