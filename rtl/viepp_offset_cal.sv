`timescale 1ps/1ps
`default_nettype none

// Offset calibration of both slicers of one bit: binary search on the trim, then a test of the final code.
module viepp_offset_cal #(
    parameter int VOTES       = 8,                     // decisions a slicer gives in one window
    parameter bit TRIM_RAISES = 1'b1                   // a higher code raises the slicer threshold
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       clear,
    input  logic       start,
    input  logic       slot_done,
    input  logic [7:0] ones_even,
    input  logic [7:0] ones_odd,
    output logic [4:0] trim_even,
    output logic [4:0] trim_odd,
    output logic       busy,
    output logic       out_of_range_even,
    output logic       out_of_range_odd
);

    // MAJORITY VOTES
    // A tie counts as a 0. higher_* means the input still reads above the threshold.
    logic one_even, one_odd, higher_even, higher_odd;

    assign one_even    = 9'(ones_even) * 2 > 9'(VOTES);
    assign one_odd     = 9'(ones_odd) * 2 > 9'(VOTES);
    assign higher_even = TRIM_RAISES ? one_even : !one_even;
    assign higher_odd  = TRIM_RAISES ? one_odd : !one_odd;

    // SEARCH
    logic [2:0] bit_index;
    logic       final_test;
    logic [4:0] kept_even, kept_odd, next_even, next_odd, step;

    assign next_even = higher_even ? trim_even : kept_even;
    assign next_odd  = higher_odd ? trim_odd : kept_odd;
    assign step      = bit_index == 3'd0 ? 5'd0 : 5'd1 << (bit_index - 3'd1);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            bit_index         <= '0;
            final_test        <= 1'b0;
            kept_even         <= '0;
            kept_odd          <= '0;
            trim_even         <= 5'd16;
            trim_odd          <= 5'd16;
            busy              <= 1'b0;
            out_of_range_even <= 1'b0;
            out_of_range_odd  <= 1'b0;
        end else if (clear) begin
            final_test        <= 1'b0;
            trim_even         <= 5'd16;
            trim_odd          <= 5'd16;
            busy              <= 1'b0;
            out_of_range_even <= 1'b0;
            out_of_range_odd  <= 1'b0;
        end else if (start) begin
            bit_index         <= 3'd4;
            final_test        <= 1'b0;
            kept_even         <= '0;
            kept_odd          <= '0;
            trim_even         <= 5'd16;
            trim_odd          <= 5'd16;
            busy              <= 1'b1;
            out_of_range_even <= 1'b0;
            out_of_range_odd  <= 1'b0;
        end else if (busy && slot_done) begin
            if (!final_test) begin
                kept_even <= next_even;
                kept_odd  <= next_odd;
                trim_even <= next_even | step;
                trim_odd  <= next_odd | step;
                if (bit_index == 3'd0) final_test <= 1'b1;
                else                   bit_index <= bit_index - 3'd1;
            end else begin
                // Out of range only at an end code whose decision still points outward.
                out_of_range_even <= (trim_even == 5'd31 && higher_even) || (trim_even == 5'd0 && !higher_even);
                out_of_range_odd  <= (trim_odd == 5'd31 && higher_odd) || (trim_odd == 5'd0 && !higher_odd);
                busy <= 1'b0;
            end
        end
    end

endmodule

`default_nettype wire
