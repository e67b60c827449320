`timescale 1ps/1ps
`default_nettype none

// Training sequencer of the receiving die, with the measurement-slot timer shared by all bits.
module viepp_rx_sequencer
    import viepp_pkg::*;
#(
    parameter int LANES           = 17,
    parameter int SETTLE_WORDS    = 12,
    parameter int CAL_SETTLE_WORDS = 48,               // covers the path and about five trim DAC time constants at ss
    parameter int VOTE_WORDS      = 1,
    parameter int SCAN_WORDS      = 8,
    parameter int EDGE_WORDS      = 64,                // eight PRBS7 periods, so each slicer meets every pattern four times
    parameter int CHECK_WORDS     = 16,
    parameter int MESSAGE_TIMEOUT = 1024,              // all tries of one message
    parameter int RESET_TIMEOUT   = 128,
    parameter int DIVIDER_HOLD_WORDS = 16,             // every FIFO runs empty while its divider is held
    parameter int ALIGN_TIMEOUT   = 256,
    parameter int CHECK_TIMEOUT   = 256
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             restart,
    input  logic             route,

    input  logic [LANES-1:0] lane_running,
    input  logic [LANES-1:0] cal_busy,
    input  logic [LANES-1:0] cal_out_of_range,
    input  logic [LANES-1:0] deskew_busy,
    input  logic [LANES-1:0] deskew_no_window,
    input  logic [LANES-1:0] vscan_busy,
    input  logic [LANES-1:0] vscan_no_crossing,
    input  logic [LANES-1:0] align_locked,
    input  logic [LANES-1:0] check_clean,

    output logic             divider_hold,
    output logic             engine_clear,
    output logic             cal_start,
    output logic [LANES-1:0] deskew_start,
    output logic [LANES-1:0] vscan_start,
    output logic             calibrating,
    output logic             window_clear,
    output logic             window,
    output logic             slot_done,
    output logic             align_search,
    output logic             align_commit,
    output logic             total_clear,
    output logic             total_enable,

    output logic             message_abort,
    output logic             message_request,
    output logic [2:0]       message_type,
    output logic [5:0]       message_payload,
    input  logic             message_done,
    input  logic             message_failed,

    output logic [3:0]       state,
    output logic [LANES-1:0] failed_lanes,
    output logic [LANES-1:0] active_lanes,             // bits that carry data after repair
    output logic             repair_valid,
    output logic [3:0]       repair_index,
    output logic             link_up,
    output logic             slice_failed,
    output logic             cal_done,
    output logic             deskew_done,
    output logic             vscan_done,
    output logic             sideband_failed,
    output logic [3:0]       failed_state,
    output logic [15:0]      training_cycles
);

    localparam int SPARE = LANES - 1;
    localparam int TIMER_BITS = 16;
    localparam int SLOT_BITS = 8;

    // Deskew takes 65 coarse slots and usually four to six long edge slots (12 are allowed), the
    // vertical scan at most two span ends, a walk on each side of the window and five probes of
    // the band, and each of the three states may also wait out one message.
    // Calibration's six slots of CAL_SETTLE_WORDS + VOTE_WORDS + 2 cycles and its message stay
    // well inside TRAIN_TIMEOUT.
    localparam int SLOT_CYCLES      = SETTLE_WORDS + SCAN_WORDS + 2;
    localparam int EDGE_SLOT_CYCLES = SETTLE_WORDS + EDGE_WORDS + 2;
    localparam int TRAIN_TIMEOUT    = DESKEW_COARSE_POINTS * SLOT_CYCLES + 12 * EDGE_SLOT_CYCLES
                                      + MESSAGE_TIMEOUT;
    // A scan changes its reference trim at most 13 times (start, two span ends, four probes
    // on each onset and the final code), and each change may cost its wait and the slot in
    // progress when the wait ends.
    localparam int SCAN_TRIM_CHANGES = 13;
    localparam int SCAN_TIMEOUT     = (2 + 2 * CROSSING_STEPS + 5 * BAND_PHASES) * (SLOT_CYCLES + SCAN_WORDS)
                                      + SCAN_TRIM_CHANGES * (REFERENCE_WAIT_LONGEST + SLOT_CYCLES + SCAN_WORDS)
                                      + MESSAGE_TIMEOUT;

    // STATE TIMER
    logic [TIMER_BITS-1:0] timer;
    logic [TIMER_BITS-1:0] limit;

    always_comb begin
        case (state)
            STATE_RESET:                                     limit = TIMER_BITS'(RESET_TIMEOUT);
            STATE_CALIBRATE, STATE_DESKEW:                   limit = TIMER_BITS'(TRAIN_TIMEOUT);
            STATE_VSCAN:                                     limit = TIMER_BITS'(SCAN_TIMEOUT);
            STATE_ALIGN:                                     limit = TIMER_BITS'(ALIGN_TIMEOUT);
            STATE_CHECK:                                     limit = TIMER_BITS'(CHECK_TIMEOUT);
            default:                                         limit = TIMER_BITS'(MESSAGE_TIMEOUT);
        endcase
    end

    // MEASUREMENT SLOTS
    // A slot waits settle_words for new codes to reach the counters, then counts for its window.
    // Calibration waits longer, because trim_out settles behind Rtrim and Ctrim.
    logic                 slot_active;
    logic [SLOT_BITS-1:0] slot_count, window_words, settle_words;
    logic [1:0]           hold;                        // lets the engines raise busy after a start
    logic                 any_busy, slot_start;
    logic [6:0]           deskew_slots;                // slots since deskew started, saturating

    always_comb begin
        case (state)
            STATE_CALIBRATE: begin
                any_busy     = |cal_busy;
                window_words = SLOT_BITS'(VOTE_WORDS);
            end
            // Every engine starts together and sweeps the same coarse points, so the edge
            // refinement of all bits begins on the same slot.
            STATE_DESKEW: begin
                any_busy     = |deskew_busy;
                window_words = deskew_slots < 7'(DESKEW_COARSE_POINTS) ? SLOT_BITS'(SCAN_WORDS)
                                                                        : SLOT_BITS'(EDGE_WORDS);
            end
            // Two PRBS7 periods a window, so each slicer decides every pattern once.
            STATE_VSCAN: begin
                any_busy     = |vscan_busy;
                window_words = SLOT_BITS'(2 * SCAN_WORDS);
            end
            default: begin
                any_busy     = 1'b0;
                window_words = SLOT_BITS'(CHECK_WORDS);
            end
        endcase
    end

    assign settle_words = state == STATE_CALIBRATE ? SLOT_BITS'(CAL_SETTLE_WORDS) : SLOT_BITS'(SETTLE_WORDS);
    assign slot_start   = any_busy && !slot_active && hold == 2'd0;
    assign window_clear = slot_active && slot_count == '0;
    assign window       = slot_active && slot_count >= settle_words
                          && slot_count < settle_words + window_words;
    assign slot_done    = slot_active && slot_count == settle_words + window_words;
    assign total_enable = state == STATE_CHECK && window;

    // REPAIR DECISION
    logic [LANES-2:0] data_failed;
    logic [4:0]       data_failed_count;
    logic [3:0]       first_failed;
    logic             spare_failed;

    assign data_failed  = failed_lanes[LANES-2:0];
    assign spare_failed = failed_lanes[SPARE];

    always_comb begin
        data_failed_count = '0;
        first_failed      = '0;
        for (int b = LANES - 2; b >= 0; b--) begin
            data_failed_count = data_failed_count + 5'(data_failed[b]);
            if (data_failed[b]) first_failed = 4'(b);
        end
    end

    always_comb begin
        active_lanes = {1'b0, ~data_failed};
        if (repair_valid) active_lanes[SPARE] = 1'b1;
    end

    // SEQUENCE
    logic                 message_outstanding;
    logic                 repair_sent;
    logic [SLOT_BITS-1:0] settle_count;

    // SIDEBAND MESSAGE, held outstanding until the far die answers
    task automatic send_message(input logic [2:0] kind, input logic [5:0] payload);
        message_request     <= 1'b1;
        message_type        <= kind;
        message_payload     <= payload;
        message_outstanding <= 1'b1;
    endtask

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state               <= STATE_RESET;
            timer               <= '0;
            slot_active         <= 1'b0;
            slot_count          <= '0;
            hold                <= '0;
            deskew_slots        <= '0;
            engine_clear        <= 1'b1;
            cal_start           <= 1'b0;
            deskew_start        <= '0;
            vscan_start         <= '0;
            align_search        <= 1'b0;
            align_commit        <= 1'b0;
            total_clear         <= 1'b0;
            message_abort       <= 1'b0;
            message_request     <= 1'b0;
            message_type        <= '0;
            message_payload     <= '0;
            message_outstanding <= 1'b0;
            failed_lanes        <= '0;
            repair_valid        <= 1'b0;
            repair_index        <= '0;
            repair_sent         <= 1'b0;
            settle_count        <= '0;
            link_up             <= 1'b0;
            slice_failed        <= 1'b0;
            cal_done            <= 1'b0;
            deskew_done         <= 1'b0;
            vscan_done          <= 1'b0;
            sideband_failed     <= 1'b0;
            failed_state        <= '0;
            training_cycles     <= '0;
        end else begin
            engine_clear    <= 1'b0;
            cal_start       <= 1'b0;
            deskew_start    <= '0;
            vscan_start     <= '0;
            align_commit    <= 1'b0;
            total_clear     <= 1'b0;
            message_abort   <= 1'b0;
            message_request <= 1'b0;

            if (hold != 2'd0) hold <= hold - 2'd1;
            if (timer != '1) timer <= timer + 1'b1;
            if (state != STATE_RESET && state != STATE_LINK_UP && state != STATE_FAILED
                && training_cycles != '1)
                training_cycles <= training_cycles + 16'd1;

            if (state != STATE_DESKEW)
                deskew_slots <= '0;
            else if (slot_done && deskew_slots != '1)
                deskew_slots <= deskew_slots + 7'd1;

            if (slot_start) begin
                slot_active <= 1'b1;
                slot_count  <= '0;
            end else if (slot_done) begin
                slot_active <= 1'b0;
            end else if (slot_active) begin
                slot_count <= slot_count + 1'b1;
            end

            if (message_done || message_failed) message_outstanding <= 1'b0;

            if (restart) begin
                state               <= STATE_RESET;
                timer               <= '0;
                slot_active         <= 1'b0;
                engine_clear        <= 1'b1;
                align_search        <= 1'b0;
                message_outstanding <= 1'b0;
                message_abort       <= 1'b1;
                failed_lanes        <= '0;
                repair_valid        <= 1'b0;
                repair_sent         <= 1'b0;
                link_up             <= 1'b0;
                slice_failed        <= 1'b0;
                cal_done            <= 1'b0;
                deskew_done         <= 1'b0;
                vscan_done          <= 1'b0;
                sideband_failed     <= 1'b0;
                failed_state        <= '0;
                training_cycles     <= '0;
            end else if (message_failed) begin
                state           <= STATE_FAILED;
                slot_active     <= 1'b0;
                align_search    <= 1'b0;
                sideband_failed <= 1'b1;
                failed_state    <= state;
            end else if (state != STATE_LINK_UP && state != STATE_FAILED && timer == limit) begin
                state         <= STATE_FAILED;
                slot_active   <= 1'b0;
                align_search  <= 1'b0;
                message_abort <= 1'b1;
                failed_state  <= state;
            end else begin
                case (state)
                    // Hold the dividers, then wait for every bit's FIFO, and fail the bits that never start.
                    STATE_RESET: if ((&lane_running && !divider_hold) || timer == limit - 1'b1) begin
                        failed_lanes <= ~lane_running;
                        state        <= STATE_START;
                        timer        <= '0;
                    end

                    STATE_START: if (!message_outstanding) begin
                        send_message(MESSAGE_TRAIN_START, {3'b000, PATTERN_PRBS, route});
                        cal_start           <= 1'b1;
                        hold                <= 2'd2;
                        state               <= STATE_CALIBRATE;
                        timer               <= '0;
                    end

                    STATE_CALIBRATE: if (!any_busy && !slot_active && hold == 2'd0
                                         && !message_outstanding) begin
                        failed_lanes        <= failed_lanes | cal_out_of_range;
                        cal_done            <= 1'b1;
                        send_message(MESSAGE_CAL_DONE, count_ones(32'(cal_out_of_range)));
                        deskew_start        <= ~(failed_lanes | cal_out_of_range);
                        hold                <= 2'd2;
                        state               <= STATE_DESKEW;
                        timer               <= '0;
                    end

                    STATE_DESKEW: if (!any_busy && !slot_active && hold == 2'd0
                                      && !message_outstanding) begin
                        failed_lanes        <= failed_lanes | deskew_no_window;
                        deskew_done         <= 1'b1;
                        send_message(MESSAGE_DESKEW_DONE, count_ones(32'(failed_lanes | deskew_no_window)));
                        vscan_start         <= ~(failed_lanes | deskew_no_window);
                        hold                <= 2'd2;
                        state               <= STATE_VSCAN;
                        timer               <= '0;
                    end

                    // A bit whose scan finds no crossing fails as one without a window does,
                    // so the repair is chosen only once the scan is over.
                    STATE_VSCAN: if (!any_busy && !slot_active && hold == 2'd0
                                     && !message_outstanding) begin
                        failed_lanes <= failed_lanes | vscan_no_crossing;
                        vscan_done   <= 1'b1;
                        state        <= STATE_REPAIR;
                        timer        <= '0;
                    end

                    // At most one data bit moves to the spare, and only if the spare trained. Training
                    // start clears the far die's repair, so a slice without a failed bit sends no map.
                    STATE_REPAIR: begin
                        if (!repair_sent && (data_failed_count > 5'd1
                                             || (data_failed_count == 5'd1 && spare_failed))) begin
                            slice_failed <= 1'b1;
                            failed_state <= STATE_REPAIR;
                            state        <= STATE_FAILED;
                        end else if (!repair_sent && data_failed_count == 5'd1) begin
                            repair_valid        <= 1'b1;
                            repair_index        <= first_failed;
                            repair_sent         <= 1'b1;
                            send_message(MESSAGE_REPAIR, {2'b10, first_failed});
                        end else if (!message_outstanding) begin
                            repair_sent         <= 1'b0;
                            settle_count        <= SLOT_BITS'(SETTLE_WORDS);
                            send_message(MESSAGE_PATTERN, {4'b0000, PATTERN_ALIGN});
                            state               <= STATE_ALIGN_SEND;
                            timer               <= '0;
                        end
                    end

                    // The search opens once the pattern has had time to cross the pipeline.
                    STATE_ALIGN_SEND: if (!message_outstanding) begin
                        if (settle_count == '0) begin
                            align_search <= 1'b1;
                            state        <= STATE_ALIGN;
                            timer        <= '0;
                        end else begin
                            settle_count <= settle_count - 1'b1;
                        end
                    end

                    STATE_ALIGN: if ((align_locked & active_lanes) == active_lanes) begin
                        align_commit        <= 1'b1;
                        send_message(MESSAGE_PATTERN, {4'b0000, PATTERN_PRBS});
                        state               <= STATE_CHECK_SEND;
                        timer               <= '0;
                    end

                    STATE_CHECK_SEND: if (!message_outstanding) begin
                        slot_active <= 1'b1;
                        slot_count  <= '0;
                        total_clear <= 1'b1;
                        state       <= STATE_CHECK;
                        timer       <= '0;
                    end

                    STATE_CHECK: if (slot_done) begin
                        if ((check_clean & active_lanes) != active_lanes) begin
                            failed_state <= STATE_CHECK;
                            state        <= STATE_FAILED;
                        end else begin
                            send_message(MESSAGE_LINK_UP, 6'b000001);
                            state               <= STATE_LINK_SEND;
                            timer               <= '0;
                        end
                    end

                    STATE_LINK_SEND: if (!message_outstanding) begin
                        link_up <= 1'b1;
                        state   <= STATE_LINK_UP;
                    end

                    default: ;
                endcase
            end
        end
    end

    assign calibrating  = state == STATE_CALIBRATE;
    assign divider_hold = state == STATE_RESET && timer < TIMER_BITS'(DIVIDER_HOLD_WORDS);

endmodule

`default_nettype wire
