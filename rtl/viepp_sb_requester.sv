`timescale 1ps/1ps
`default_nettype none

// Receiving-die end of the sideband: sends one message at a time and waits for its answer.
module viepp_sb_requester
    import viepp_pkg::*;
#(
    parameter int DIVIDE         = 4,
    parameter int ANSWER_TIMEOUT = 240,                // clk_word cycles from send to answer
    parameter int TRIES          = 3
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       abort,
    input  logic       request,
    input  logic [2:0] request_type,
    input  logic [5:0] request_payload,
    output logic       done,
    output logic       failed,
    output logic       sb_out_clk,
    output logic       sb_out_data,
    input  logic       sb_in_clk,
    input  logic       sb_in_data
);

    typedef enum logic [1:0] {IDLE, SEND, WAIT} phase_t;

    phase_t                            phase;
    logic                              tag;
    logic [2:0]                        held_type;
    logic [5:0]                        held_payload;
    logic [$clog2(TRIES+1)-1:0]        tries;
    logic [$clog2(ANSWER_TIMEOUT+1)-1:0] timer;

    logic       send, sender_busy;
    logic       answer_valid, answer_crc_ok, answer_tag;
    logic [2:0] answer_type;
    logic [5:0] answer_payload;

    viepp_sb_sender #(.DIVIDE(DIVIDE)) sender (
        .clk          (clk),
        .rst_n        (rst_n),
        .send         (send),
        .tag          (tag),
        .message_type (held_type),
        .payload      (held_payload),
        .busy         (sender_busy),
        .sb_clk       (sb_out_clk),
        .sb_data      (sb_out_data)
    );

    viepp_sb_receiver receiver (
        .clk          (clk),
        .rst_n        (rst_n),
        .sb_clk       (sb_in_clk),
        .sb_data      (sb_in_data),
        .frame_valid  (answer_valid),
        .tag          (answer_tag),
        .message_type (answer_type),
        .payload      (answer_payload),
        .crc_ok       (answer_crc_ok)
    );

    // ANSWER DECODE
    // An answer must echo the tag and type of the message in hand, so one that arrives late for
    // an aborted message is dropped. A rejected answer (the far die saw a bad check) retries at
    // once, and an answer with a bad check of its own is dropped and the wait runs to its time-out.
    logic answer_for_us, accepted, rejected;

    assign answer_for_us = answer_valid && answer_crc_ok && answer_type == MESSAGE_ANSWER
                           && answer_tag == tag
                           && answer_payload[5:3] == held_type && answer_payload[2:1] == 2'b00;
    assign accepted = answer_for_us && answer_payload[0];
    assign rejected = answer_for_us && !answer_payload[0];

    assign send = phase == SEND && !sender_busy;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase        <= IDLE;
            tag          <= 1'b0;
            held_type    <= '0;
            held_payload <= '0;
            tries        <= '0;
            timer        <= '0;
            done         <= 1'b0;
            failed       <= 1'b0;
        end else begin
            done   <= 1'b0;
            failed <= 1'b0;
            if (abort) begin
                phase <= IDLE;
            end else begin
                case (phase)
                    IDLE: if (request) begin
                        tag          <= ~tag;
                        held_type    <= request_type;
                        held_payload <= request_payload;
                        tries        <= '0;
                        phase        <= SEND;
                    end

                    SEND: if (!sender_busy) begin
                        tries <= tries + 1'b1;
                        timer <= '0;
                        phase <= WAIT;
                    end

                    default: begin
                        timer <= timer + 1'b1;
                        if (accepted) begin
                            done  <= 1'b1;
                            phase <= IDLE;
                        end else if (rejected || timer == ($clog2(ANSWER_TIMEOUT+1))'(ANSWER_TIMEOUT)) begin
                            if (tries == ($clog2(TRIES+1))'(TRIES)) begin
                                failed <= 1'b1;
                                phase  <= IDLE;
                            end else begin
                                phase <= SEND;
                            end
                        end
                    end
                endcase
            end
        end
    end

endmodule

`default_nettype wire
