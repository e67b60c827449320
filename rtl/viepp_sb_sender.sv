`timescale 1ps/1ps
`default_nettype none

// Sideband frame sender: start bit, tag, type, payload, CRC-8 and a stop bit on a divided clock.
module viepp_sb_sender
    import viepp_pkg::*;
#(
    parameter int DIVIDE = 4
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       send,
    input  logic       tag,
    input  logic [2:0] message_type,
    input  logic [5:0] payload,
    output logic       busy,
    output logic       sb_clk,
    output logic       sb_data
);

    localparam int HALF = DIVIDE / 2;
    localparam int TOTAL = FRAME_BITS + 2;             // start and stop bits included

    // SIDEBAND CLOCK
    logic [$clog2(DIVIDE)-1:0] phase;
    logic                      fall_tick;

    assign fall_tick = phase == ($clog2(DIVIDE))'(DIVIDE - 1);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase  <= '0;
            sb_clk <= 1'b0;
        end else begin
            phase <= fall_tick ? '0 : phase + 1'b1;
            if (fall_tick)
                sb_clk <= 1'b0;
            else if (phase == ($clog2(DIVIDE))'(HALF - 1))
                sb_clk <= 1'b1;
        end
    end

    // FRAME SHIFT
    logic [TOTAL-1:0]         shift;
    logic [$clog2(TOTAL+1)-1:0] bits_left;
    logic                     loaded;

    assign busy = loaded || bits_left != '0;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            shift     <= '0;
            bits_left <= '0;
            loaded    <= 1'b0;
            sb_data   <= 1'b0;
        end else begin
            if (send && !busy) begin
                shift  <= {1'b1, tag, message_type, payload, crc8({tag, message_type, payload}), 1'b0};
                loaded <= 1'b1;
            end

            // data changes with the falling edge of sb_clk
            if (fall_tick) begin
                if (loaded) begin
                    sb_data   <= shift[TOTAL-1];
                    shift     <= {shift[TOTAL-2:0], 1'b0};
                    bits_left <= ($clog2(TOTAL+1))'(TOTAL - 1);
                    loaded    <= 1'b0;
                end else if (bits_left != '0) begin
                    sb_data   <= shift[TOTAL-1];
                    shift     <= {shift[TOTAL-2:0], 1'b0};
                    bits_left <= bits_left - 1'b1;
                end else begin
                    sb_data <= 1'b0;
                end
            end
        end
    end

endmodule

`default_nettype wire
