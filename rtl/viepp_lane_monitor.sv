`timescale 1ps/1ps
`default_nettype none

// Per-bit counts over one measurement window, and the bit's running error count.
module viepp_lane_monitor
    import viepp_pkg::*;
(
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:0] error,
    input  logic [15:0] received,
    input  logic        checked,
    input  logic        window_clear,
    input  logic        window,
    input  logic        period_window,                 // drop the window's first two decisions from the ones
    input  logic        total_clear,
    input  logic        total_enable,
    output logic [7:0]  errors,                        // all checker errors
    output logic [7:0]  ones_even,                     // even slicer: odd word positions
    output logic [7:0]  ones_odd,
    output logic [15:0] total_errors
);

    function automatic logic [7:0] add_saturating(input logic [7:0] count, input logic [15:0] mask);
        logic [8:0] sum;
        sum = {1'b0, count} + 9'(popcount_mask(mask));
        return sum[8] ? 8'hff : sum[7:0];
    endfunction

    // A word that never arrived counts as sixteen errors and as no votes.
    logic [15:0] error_mask, even_mask, odd_mask;
    logic        counting, drop_first;

    assign drop_first = period_window && window && !counting;
    assign error_mask = checked ? error : 16'hffff;
    assign even_mask  = checked ? (received & (drop_first ? 16'haaa8 : 16'haaaa)) : 16'h0000;
    assign odd_mask   = checked ? (received & (drop_first ? 16'h5554 : 16'h5555)) : 16'h0000;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)            counting <= 1'b0;
        else if (window_clear) counting <= 1'b0;
        else if (window)       counting <= 1'b1;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            errors      <= '0;
            ones_even   <= '0;
            ones_odd    <= '0;
        end else if (window_clear) begin
            errors      <= '0;
            ones_even   <= '0;
            ones_odd    <= '0;
        end else if (window) begin
            errors      <= add_saturating(errors, error_mask);
            ones_even   <= add_saturating(ones_even, even_mask);
            ones_odd    <= add_saturating(ones_odd, odd_mask);
        end
    end

    logic [16:0] total_sum;

    assign total_sum = {1'b0, total_errors} + 17'(popcount_mask(error_mask));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            total_errors <= '0;
        else if (total_clear)
            total_errors <= '0;
        else if (total_enable)
            total_errors <= total_sum[16] ? 16'hffff : total_sum[15:0];
    end

endmodule

`default_nettype wire
