`timescale 1ps/1ps
`default_nettype none

// Receiving die of the slice: capture, alignment, training, repair, registers and sideband.
module viepp_rx
    import viepp_pkg::*;
#(
    parameter int LANES           = 17,
    parameter int SIDEBAND_DIVIDE = 4,
    parameter int SETTLE_WORDS    = 12,
    parameter int CAL_SETTLE_WORDS = 48,
    parameter int VOTE_WORDS      = 1,
    parameter int SCAN_WORDS      = 8,
    parameter int CHECK_WORDS     = 16,
    parameter int DIVIDER_RESET_WORDS = 4,
    parameter bit TRIM_RAISES     = 1'b1
) (
    input  logic                       clk_word,
    input  logic                       rst_n,
    input  logic [LANES-1:0]           ck2o,
    input  logic [LANES-1:0][7:0]      rx_q,
    output logic [LANES-2:0][15:0]     rx_word,
    output logic [LANES-1:0][4:0]      trim_even,
    output logic [LANES-1:0][4:0]      trim_odd,
    output logic [LANES-1:0][6:0]      deskew,
    output logic [LANES-1:0][4:0]      reference_trim,
    output logic [LANES-1:0]           calibrate,
    output logic [LANES-1:0]           divider_reset,
    output logic                       term_en,
    output logic                       ref_sel,
    input  logic [7:0]                 reg_addr,
    input  logic [31:0]                reg_wdata,
    input  logic                       reg_write,
    input  logic                       reg_read,
    output logic [31:0]                reg_rdata,
    output logic                       sb_out_clk,
    output logic                       sb_out_data,
    input  logic                       sb_in_clk,
    input  logic                       sb_in_data,
    output logic                       link_up,
    output logic                       slice_failed
);

    localparam int SPARE = LANES - 1;

    // An answer is due two frames after the send, and the sequencer waits out three tries.
    localparam int ANSWER_TIMEOUT  = 3 * SIDEBAND_DIVIDE * (FRAME_BITS + 2);
    localparam int TRIES           = 3;
    localparam int MESSAGE_TIMEOUT = (TRIES + 1) * ANSWER_TIMEOUT + 64;

    logic word_rst_n;

    viepp_reset_sync reset_word (
        .clk        (clk_word),
        .rst_n      (rst_n),
        .sync_rst_n (word_rst_n)
    );

    // SEQUENCER
    logic             route, restart;
    logic [4:0]       reference_step;
    logic [LANES-1:0] lane_running, cal_busy, out_of_range, deskew_busy, no_window;
    logic [LANES-1:0] vscan_busy, no_crossing, at_trained_phase, align_locked, check_clean;
    logic             engine_clear, cal_start, calibrating, divider_hold;
    logic [LANES-1:0] deskew_start, vscan_start;
    logic             window_clear, window, slot_done;
    logic             scan_window;
    logic             align_search, align_commit, total_clear, total_enable;
    logic             message_abort, message_request, message_done, message_failed;
    logic [2:0]       message_type;
    logic [5:0]       message_payload;
    logic [3:0]       state, failed_state;
    logic [LANES-1:0] failed_lanes, active_lanes;
    logic             repair_valid;
    logic [3:0]       repair_index;
    logic             cal_done, deskew_done, vscan_done, sideband_failed;
    logic [15:0]      training_cycles;

    viepp_rx_sequencer #(
        .LANES        (LANES),
        .SETTLE_WORDS (SETTLE_WORDS),
        .CAL_SETTLE_WORDS (CAL_SETTLE_WORDS),
        .VOTE_WORDS   (VOTE_WORDS),
        .SCAN_WORDS   (SCAN_WORDS),
        .CHECK_WORDS  (CHECK_WORDS),
        .MESSAGE_TIMEOUT (MESSAGE_TIMEOUT)
    ) sequencer (
        .clk              (clk_word),
        .rst_n            (word_rst_n),
        .restart          (restart),
        .route            (route),
        .lane_running     (lane_running),
        .cal_busy         (cal_busy),
        .cal_out_of_range (out_of_range),
        .deskew_busy      (deskew_busy),
        .deskew_no_window (no_window),
        .vscan_busy       (vscan_busy),
        .vscan_no_crossing (no_crossing),
        .align_locked     (align_locked),
        .check_clean      (check_clean),
        .divider_hold     (divider_hold),
        .engine_clear     (engine_clear),
        .cal_start        (cal_start),
        .deskew_start     (deskew_start),
        .vscan_start      (vscan_start),
        .calibrating      (calibrating),
        .window_clear     (window_clear),
        .window           (window),
        .slot_done        (slot_done),
        .align_search     (align_search),
        .align_commit     (align_commit),
        .total_clear      (total_clear),
        .total_enable     (total_enable),
        .message_abort    (message_abort),
        .message_request  (message_request),
        .message_type     (message_type),
        .message_payload  (message_payload),
        .message_done     (message_done),
        .message_failed   (message_failed),
        .state            (state),
        .failed_lanes     (failed_lanes),
        .active_lanes     (active_lanes),
        .repair_valid     (repair_valid),
        .repair_index     (repair_index),
        .link_up          (link_up),
        .slice_failed     (slice_failed),
        .cal_done         (cal_done),
        .deskew_done      (deskew_done),
        .vscan_done       (vscan_done),
        .sideband_failed  (sideband_failed),
        .failed_state     (failed_state),
        .training_cycles  (training_cycles)
    );

    // SIDEBAND
    viepp_sb_requester #(
        .DIVIDE         (SIDEBAND_DIVIDE),
        .ANSWER_TIMEOUT (ANSWER_TIMEOUT),
        .TRIES          (TRIES)
    ) sideband (
        .clk             (clk_word),
        .rst_n           (word_rst_n),
        .abort           (message_abort),
        .request         (message_request),
        .request_type    (message_type),
        .request_payload (message_payload),
        .done            (message_done),
        .failed          (message_failed),
        .sb_out_clk      (sb_out_clk),
        .sb_out_data     (sb_out_data),
        .sb_in_clk       (sb_in_clk),
        .sb_in_data      (sb_in_data)
    );

    // FRONT END
    always_ff @(posedge clk_word or negedge word_rst_n) begin
        if (!word_rst_n) begin
            term_en   <= 1'b1;
            ref_sel   <= 1'b1;
            calibrate <= '0;
        end else begin
            term_en   <= route == ROUTE_LONG;
            ref_sel   <= route == ROUTE_LONG;
            calibrate <= {LANES{calibrating}};
        end
    end

    // BITS
    // Icarus 13 takes a package constant inside a port expression for a new implicit net, which
    // reads z, so the scan's window flag is decoded here and not at the monitor's port.
    assign scan_window = state == STATE_VSCAN;

    logic [1:0] frame_phase;

    always_ff @(posedge clk_word or negedge word_rst_n) begin
        if (!word_rst_n) frame_phase <= '0;
        else             frame_phase <= frame_phase + 2'd1;
    end

    logic [LANES-1:0][15:0] lane_word, aligned;
    logic [LANES-1:0][1:0]  arrival, delay;
    logic [LANES-1:0][3:0]  rotation;
    logic [LANES-1:0][6:0]  deskew_code, phase_code, left_edge, right_edge;
    logic [LANES-1:0][15:0] total_errors;
    logic [LANES-1:0]       slipped, slip_counted, slips, phase_active;

    for (genvar b = 0; b < LANES; b++) begin : bits
        logic        word_valid, checked;
        logic [15:0] error, received;
        logic [7:0]  errors, ones_even, ones_odd;
        logic        out_of_range_even, out_of_range_odd;

        viepp_rx_deserializer deserializer (
            .ck2o       (ck2o[b]),
            .rx_q       (rx_q[b]),
            .rst_n      (rst_n),
            .clk_word   (clk_word),
            .word_rst_n (word_rst_n),
            .word       (lane_word[b]),
            .word_valid (word_valid),
            .running    (lane_running[b]),
            .slipped    (slipped[b])
        );

        viepp_prbs7_check prbs_check (
            .clk        (clk_word),
            .rst_n      (word_rst_n),
            .word       (lane_word[b]),
            .word_valid (word_valid),
            .error      (error),
            .received   (received),
            .checked    (checked)
        );

        viepp_lane_monitor monitor (
            .clk          (clk_word),
            .rst_n        (word_rst_n),
            .error        (error),
            .received     (received),
            .checked      (checked),
            .window_clear (window_clear),
            .window       (window),
            .period_window (scan_window),
            .total_clear  (total_clear),
            .total_enable (total_enable),
            .errors       (errors),
            .ones_even    (ones_even),
            .ones_odd     (ones_odd),
            .total_errors (total_errors[b])
        );

        assign check_clean[b] = errors == 8'd0;

        viepp_offset_cal #(
            .VOTES       (8 * VOTE_WORDS),
            .TRIM_RAISES (TRIM_RAISES)
        ) offset_cal (
            .clk               (clk_word),
            .rst_n             (word_rst_n),
            .clear             (engine_clear),
            .start             (cal_start),
            .slot_done         (slot_done),
            .ones_even         (ones_even),
            .ones_odd          (ones_odd),
            .trim_even         (trim_even[b]),
            .trim_odd          (trim_odd[b]),
            .busy              (cal_busy[b]),
            .out_of_range_even (out_of_range_even),
            .out_of_range_odd  (out_of_range_odd)
        );

        assign out_of_range[b] = out_of_range_even || out_of_range_odd;

        viepp_deskew_search deskew_search (
            .clk        (clk_word),
            .rst_n      (word_rst_n),
            .clear      (engine_clear),
            .start      (deskew_start[b]),
            .slot_done  (slot_done),
            .errors     (errors),
            .code       (deskew_code[b]),
            .busy       (deskew_busy[b]),
            .no_window  (no_window[b]),
            .left_edge  (left_edge[b]),
            .right_edge (right_edge[b])
        );

        viepp_vertical_scan #(
            .DECISIONS  (32 * SCAN_WORDS),
            .MIN_ERRORS (2 * CROSSING_ERRORS)
        ) vertical_scan (
            .clk            (clk_word),
            .rst_n          (word_rst_n),
            .clear          (engine_clear),
            .start          (vscan_start[b]),
            .window_clear   (window_clear),
            .slot_done      (slot_done),
            .left_edge      (left_edge[b]),
            .right_edge     (right_edge[b]),
            .errors         (errors),
            .ones_even      (ones_even),
            .ones_odd       (ones_odd),
            .step_down      (reference_step),
            .phase_code     (phase_code[b]),
            .phase_active   (phase_active[b]),
            .reference_trim (reference_trim[b]),
            .busy           (vscan_busy[b]),
            .at_trained_phase (at_trained_phase[b]),
            .no_crossing    (no_crossing[b])
        );

        assign deskew[b] = phase_active[b] ? phase_code[b] : deskew_code[b];

        // DIVIDER RESET
        // A code change can leave a short phase on the deskewed clock, so the bit's dividers are
        // reset after every change and restart on a fixed edge once the analog side has retimed
        // the release. Its FIFO runs empty meanwhile, and refills within the slot's settle.
        logic [6:0] deskew_before;
        logic [$clog2(DIVIDER_RESET_WORDS + 1)-1:0] reset_left;
        logic       code_changed;

        assign code_changed = deskew[b] != deskew_before;

        always_ff @(posedge clk_word or negedge word_rst_n) begin
            if (!word_rst_n) begin
                deskew_before    <= '0;
                reset_left       <= '0;
                divider_reset[b] <= 1'b1;
            end else begin
                deskew_before <= deskew[b];
                if (divider_hold || code_changed) begin
                    reset_left       <= $bits(reset_left)'(DIVIDER_RESET_WORDS - 1);
                    divider_reset[b] <= 1'b1;
                end else if (reset_left != '0) begin
                    reset_left <= reset_left - 1'b1;
                end else begin
                    divider_reset[b] <= 1'b0;
                end
            end
        end

        // The slip of a FIFO that a divider reset drains is expected, so none is recorded
        // until the settle after the reset is over.
        logic [$clog2(SETTLE_WORDS + 1)-1:0] recovery_left;

        always_ff @(posedge clk_word or negedge word_rst_n) begin
            if (!word_rst_n)           recovery_left <= '0;
            else if (divider_reset[b]) recovery_left <= $bits(recovery_left)'(SETTLE_WORDS);
            else if (recovery_left != '0) recovery_left <= recovery_left - 1'b1;
        end

        assign slip_counted[b] = slipped[b] && !divider_reset[b] && recovery_left == '0;

        viepp_word_align word_align (
            .clk         (clk_word),
            .rst_n       (word_rst_n),
            .word        (lane_word[b]),
            .search      (align_search),
            .frame_phase (frame_phase),
            .delay       (delay[b]),
            .locked      (align_locked[b]),
            .rotation    (rotation[b]),
            .arrival     (arrival[b]),
            .aligned     (aligned[b])
        );
    end

    // SLIPS
    always_ff @(posedge clk_word or negedge word_rst_n) begin
        if (!word_rst_n)  slips <= '0;
        else if (restart) slips <= '0;
        else              slips <= slips | slip_counted;
    end

    // WORD DELAYS
    // Every bit is delayed to the latest marker arrival. The reference phase is the one that
    // needs the smallest largest delay, which holds while the bits lie within two words.
    logic [1:0] reference_phase;

    always_comb begin
        logic [1:0] worst, best_worst, distance;
        reference_phase = '0;
        best_worst      = 2'd3;
        for (int p = 3; p >= 0; p--) begin
            worst = '0;
            for (int b = 0; b < LANES; b++) begin
                distance = 2'(p) - arrival[b];
                if (active_lanes[b] && distance > worst) worst = distance;
            end
            if (worst <= best_worst) begin
                best_worst      = worst;
                reference_phase = 2'(p);
            end
        end
    end

    always_ff @(posedge clk_word or negedge word_rst_n) begin
        if (!word_rst_n) begin
            delay <= '0;
        end else if (align_commit) begin
            for (int b = 0; b < LANES; b++) delay[b] <= reference_phase - arrival[b];
        end
    end

    // REPAIR AND OUTPUT
    logic [LANES-2:0][15:0] repaired;

    for (genvar b = 0; b < LANES - 1; b++) begin : outputs
        assign repaired[b] = repair_valid && repair_index == 4'(b) ? aligned[SPARE] : aligned[b];
    end

    always_ff @(posedge clk_word or negedge word_rst_n) begin
        if (!word_rst_n) rx_word <= '0;
        else             rx_word <= repaired;
    end

    // REGISTERS
    viepp_rx_regs #(.LANES(LANES)) registers (
        .clk             (clk_word),
        .rst_n           (word_rst_n),
        .reg_addr        (reg_addr),
        .reg_wdata       (reg_wdata),
        .reg_write       (reg_write),
        .reg_read        (reg_read),
        .reg_rdata       (reg_rdata),
        .route           (route),
        .restart         (restart),
        .reference_step  (reference_step),
        .state           (state),
        .link_up         (link_up),
        .slice_failed    (slice_failed),
        .cal_done        (cal_done),
        .deskew_done     (deskew_done),
        .vscan_done      (vscan_done),
        .sideband_failed (sideband_failed),
        .failed_state    (failed_state),
        .training_cycles (training_cycles),
        .repair_valid    (repair_valid),
        .repair_index    (repair_index),
        .failed_lanes    (failed_lanes),
        .out_of_range    (out_of_range),
        .no_window       (no_window),
        .no_crossing     (no_crossing),
        .at_trained_phase (at_trained_phase),
        .slips           (slips),
        .trim_even       (trim_even),
        .trim_odd        (trim_odd),
        .deskew          (deskew),
        .reference_trim  (reference_trim),
        .left_edge       (left_edge),
        .right_edge      (right_edge),
        .rotation        (rotation),
        .delay           (delay),
        .total_errors    (total_errors)
    );

endmodule

`default_nettype wire
