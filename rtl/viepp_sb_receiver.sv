`timescale 1ps/1ps
`default_nettype none

// Sideband frame receiver, sampling the far clock and data through synchronizers.
module viepp_sb_receiver
    import viepp_pkg::*;
(
    input  logic       clk,
    input  logic       rst_n,
    input  logic       sb_clk,
    input  logic       sb_data,
    output logic       frame_valid,
    output logic       tag,
    output logic [2:0] message_type,
    output logic [5:0] payload,
    output logic       crc_ok
);

    logic clk_synced, data_synced, clk_last;

    viepp_sync #(.WIDTH(2)) sync_in (
        .clk   (clk),
        .rst_n (rst_n),
        .d     ({sb_clk, sb_data}),
        .q     ({clk_synced, data_synced})
    );

    logic [FRAME_BITS-1:0]         shift;
    logic [$clog2(FRAME_BITS)-1:0] count;
    logic                          receiving;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            clk_last    <= 1'b0;
            shift       <= '0;
            count       <= '0;
            receiving   <= 1'b0;
            frame_valid <= 1'b0;
        end else begin
            clk_last    <= clk_synced;
            frame_valid <= 1'b0;
            if (clk_synced && !clk_last) begin
                if (!receiving) begin
                    if (data_synced) begin
                        receiving <= 1'b1;
                        count     <= '0;
                    end
                end else begin
                    shift <= {shift[FRAME_BITS-2:0], data_synced};
                    count <= count + 1'b1;
                    if (count == ($clog2(FRAME_BITS))'(FRAME_BITS - 1)) begin
                        receiving   <= 1'b0;
                        frame_valid <= 1'b1;
                    end
                end
            end
        end
    end

    assign tag          = shift[17];
    assign message_type = shift[16:14];
    assign payload      = shift[13:8];
    assign crc_ok       = crc8(shift[17:8]) == shift[7:0];

endmodule

`default_nettype wire
