`timescale 1ps/1ps
`default_nettype none

// Transmitting-die end of the sideband: applies each message and answers it.
module viepp_tx_control
    import viepp_pkg::*;
#(
    parameter int DIVIDE = 4
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       sb_in_clk,
    input  logic       sb_in_data,
    output logic       sb_out_clk,
    output logic       sb_out_data,
    output logic       route,
    output logic [1:0] pattern,
    output logic       repair_valid,
    output logic [3:0] repair_index,
    output logic       link_up
);

    logic       frame_valid, frame_tag, crc_ok;
    logic [2:0] frame_type;
    logic [5:0] frame_payload;

    viepp_sb_receiver receiver (
        .clk          (clk),
        .rst_n        (rst_n),
        .sb_clk       (sb_in_clk),
        .sb_data      (sb_in_data),
        .frame_valid  (frame_valid),
        .tag          (frame_tag),
        .message_type (frame_type),
        .payload      (frame_payload),
        .crc_ok       (crc_ok)
    );

    logic       answer_pending, answer_tag, sender_busy, send;
    logic [2:0] answer_type;
    logic [5:0] answer_payload;

    assign answer_type = MESSAGE_ANSWER;

    assign send = answer_pending && !sender_busy;

    viepp_sb_sender #(.DIVIDE(DIVIDE)) sender (
        .clk          (clk),
        .rst_n        (rst_n),
        .send         (send),
        .tag          (answer_tag),
        .message_type (answer_type),
        .payload      (answer_payload),
        .busy         (sender_busy),
        .sb_clk       (sb_out_clk),
        .sb_data      (sb_out_data)
    );

    // MESSAGE HANDLING
    logic cal_done_seen, deskew_done_seen;
    logic known_type, accept;

    assign known_type = frame_type != 3'd0 && frame_type != MESSAGE_ANSWER;

    // Link-up is refused until calibration and deskew were reported since the last training start.
    // A repair names a data bit (0 to 15), so payload bit 4 must be clear.
    assign accept = crc_ok && known_type
                    && !(frame_type == MESSAGE_REPAIR && frame_payload[4])
                    && !(frame_type == MESSAGE_LINK_UP && frame_payload[0]
                         && !(cal_done_seen && deskew_done_seen));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            route            <= ROUTE_LONG;
            pattern          <= PATTERN_PRBS;
            repair_valid     <= 1'b0;
            repair_index     <= '0;
            link_up          <= 1'b0;
            cal_done_seen    <= 1'b0;
            deskew_done_seen <= 1'b0;
            answer_pending   <= 1'b0;
            answer_tag       <= 1'b0;
            answer_payload   <= '0;
        end else begin
            if (send) answer_pending <= 1'b0;

            if (frame_valid) begin
                answer_pending <= 1'b1;
                answer_tag     <= frame_tag;
                answer_payload <= {frame_type, 2'b00, accept};

                if (accept) begin
                    case (frame_type)
                        MESSAGE_TRAIN_START: begin
                            route            <= frame_payload[0];
                            pattern          <= frame_payload[2:1];
                            repair_valid     <= 1'b0;
                            link_up          <= 1'b0;
                            cal_done_seen    <= 1'b0;
                            deskew_done_seen <= 1'b0;
                        end
                        MESSAGE_PATTERN:     pattern <= frame_payload[1:0];
                        MESSAGE_CAL_DONE:    cal_done_seen <= 1'b1;
                        MESSAGE_DESKEW_DONE: deskew_done_seen <= 1'b1;
                        MESSAGE_REPAIR: begin
                            repair_valid <= frame_payload[5];
                            repair_index <= frame_payload[3:0];
                        end
                        MESSAGE_LINK_UP: begin
                            link_up <= frame_payload[0];
                            if (frame_payload[0]) pattern <= PATTERN_USER;
                        end
                        default: ;
                    endcase
                end
            end
        end
    end

endmodule

`default_nettype wire
