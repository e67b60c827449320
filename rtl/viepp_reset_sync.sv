`timescale 1ps/1ps
`default_nettype none

// Reset synchronizer: asserts at once, releases two clock edges after rst_n rises.
module viepp_reset_sync (
    input  logic clk,
    input  logic rst_n,
    output logic sync_rst_n
);

    logic [1:0] pipe;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) pipe <= 2'b00;
        else        pipe <= {pipe[0], 1'b1};
    end

    assign sync_rst_n = pipe[1];

endmodule

`default_nettype wire
