`timescale 1ps/1ps

// Receive logic of a few bits around transistor slicers, for the trim settling bench in ngspice.
module viepp_trim_settle_top
    import viepp_pkg::*;
#(
    parameter int BITS          = 3,
    parameter int RESET_PS      = 40000,               // trim_out settles at code 16 before the first slot
    parameter int FIRST_FALL_PS = 273,                  // first odd slicer clock fall
    parameter int CK2O_PHASE_PS = 330,                  // as the logic bench at its start
    parameter int WORD_PHASE_PS = 370
) (
    input  logic [2*BITS-1:0]  decision,                // latch outputs, bit b's odd slicer at 2b+1
    output logic [10*BITS-1:0] trim                     // bit b's odd trim at 10b+9, even trim at 10b+4
);

    localparam int CK8_PS      = 125;
    localparam int SAMPLE_PS   = 100;                   // latch output read after its slicer's clock fall
    localparam int EVEN_LAG_PS = 62;                    // of 62.5, which only moves the read

    // CLOCKS AND RESET
    logic clk_word = 1'b0;
    logic ck2o = 1'b0;
    logic rst_n = 1'b0;
    integer log_file;

    initial begin
        log_file = $fopen("trim_settle_rtl.log");
        $fdisplay(log_file, "timing %0d %0d %0d %0d", FIRST_FALL_PS, CK8_PS, EVEN_LAG_PS, SAMPLE_PS);
        #(RESET_PS) rst_n = 1'b1;
    end

    initial begin
        #(WORD_PHASE_PS);
        forever begin
            clk_word = 1'b1;
            #500 clk_word = 1'b0;
            #500;
        end
    end

    // DEMUX
    // Each group of eight decisions reaches rx_q at the first ck2o rise after its last
    // decision, which is the shortest latency the transistor demux could have. The group
    // number takes the same path as a tag.
    logic [7:0] group_count = '0, complete_count = '0, tag_q = '0;

    initial begin
        #(FIRST_FALL_PS + SAMPLE_PS + EVEN_LAG_PS + 3 * CK8_PS);
        forever begin
            complete_count = group_count;
            group_count    = group_count + 8'd1;
            #(4 * CK8_PS);
        end
    end

    initial begin
        #(CK2O_PHASE_PS);
        forever begin
            ck2o = 1'b1;
            tag_q <= #40 complete_count;
            #250 ck2o = 1'b0;
            #250;
        end
    end

    // SEQUENCER
    logic            word_rst_n;
    logic [BITS-1:0] lane_running, cal_busy, out_of_range;
    logic            engine_clear, cal_start, window_clear, window, slot_done;
    logic            route;

    // Icarus 13 would read a package constant at the port as a new implicit wire at z
    assign route = ROUTE_LONG;

    viepp_reset_sync reset_word (
        .clk        (clk_word),
        .rst_n      (rst_n),
        .sync_rst_n (word_rst_n)
    );

    viepp_rx_sequencer #(.LANES(BITS)) sequencer (
        .clk               (clk_word),
        .rst_n             (word_rst_n),
        .restart           (1'b0),
        .route             (route),
        .lane_running      (lane_running),
        .cal_busy          (cal_busy),
        .cal_out_of_range  (out_of_range),
        .deskew_busy       ('0),
        .deskew_no_window  ('0),
        .vscan_busy        ('0),
        .vscan_no_crossing ('0),
        .align_locked      ('0),
        .check_clean       ('0),
        .divider_hold      (),
        .engine_clear      (engine_clear),
        .cal_start         (cal_start),
        .deskew_start      (),
        .vscan_start       (),
        .calibrating       (),
        .window_clear      (window_clear),
        .window            (window),
        .slot_done         (slot_done),
        .align_search      (),
        .align_commit      (),
        .total_clear       (),
        .total_enable      (),
        .message_abort     (),
        .message_request   (),
        .message_type      (),
        .message_payload   (),
        .message_done      (1'b0),
        .message_failed    (1'b0),
        .state             (),
        .failed_lanes      (),
        .active_lanes      (),
        .repair_valid      (),
        .repair_index      (),
        .link_up           (),
        .slice_failed      (),
        .cal_done          (),
        .deskew_done       (),
        .vscan_done        (),
        .sideband_failed   (),
        .failed_state      (),
        .training_cycles   ()
    );

    // BITS
    // A second deserializer and checker carry each group's number along the same path, so
    // the log names the groups that every slot counted.
    for (genvar b = 0; b < BITS; b++) begin : bits
        logic [15:0] word, error, received, tag_word, tag_error, tag_received;
        logic        word_valid, checked, tag_valid, tag_checked;
        logic [7:0]  errors, ones_even, ones_odd;
        logic [4:0]  trim_even, trim_odd;
        logic        out_of_range_even, out_of_range_odd;
        logic [7:0]  shifting, complete, rx_q = '0;
        logic [2:0]  position = '0;

        initial begin
            #(FIRST_FALL_PS + SAMPLE_PS);
            forever begin
                shifting[position] = decision[2*b+1];
                #(EVEN_LAG_PS);
                shifting[position + 3'd1] = decision[2*b];
                position = position + 3'd2;
                if (position == 3'd0) complete = shifting;
                #(CK8_PS - EVEN_LAG_PS);
            end
        end

        always @(posedge ck2o) rx_q <= #40 complete;

        viepp_rx_deserializer deserializer (
            .ck2o       (ck2o),
            .rx_q       (rx_q),
            .rst_n      (rst_n),
            .clk_word   (clk_word),
            .word_rst_n (word_rst_n),
            .word       (word),
            .word_valid (word_valid),
            .running    (lane_running[b]),
            .slipped    ()
        );

        viepp_prbs7_check check (
            .clk        (clk_word),
            .rst_n      (word_rst_n),
            .word       (word),
            .word_valid (word_valid),
            .error      (error),
            .received   (received),
            .checked    (checked)
        );

        viepp_lane_monitor monitor (
            .clk           (clk_word),
            .rst_n         (word_rst_n),
            .error         (error),
            .received      (received),
            .checked       (checked),
            .window_clear  (window_clear),
            .window        (window),
            .period_window (1'b0),
            .total_clear   (1'b0),
            .total_enable  (1'b0),
            .errors        (errors),
            .ones_even     (ones_even),
            .ones_odd      (ones_odd),
            .total_errors  ()
        );

        viepp_offset_cal offset_cal (
            .clk               (clk_word),
            .rst_n             (word_rst_n),
            .clear             (engine_clear),
            .start             (cal_start),
            .slot_done         (slot_done),
            .ones_even         (ones_even),
            .ones_odd          (ones_odd),
            .trim_even         (trim_even),
            .trim_odd          (trim_odd),
            .busy              (cal_busy[b]),
            .out_of_range_even (out_of_range_even),
            .out_of_range_odd  (out_of_range_odd)
        );

        assign out_of_range[b] = out_of_range_even || out_of_range_odd;
        assign trim[10*b +: 10] = {trim_odd, trim_even};

        viepp_rx_deserializer tag_deserializer (
            .ck2o       (ck2o),
            .rx_q       (tag_q),
            .rst_n      (rst_n),
            .clk_word   (clk_word),
            .word_rst_n (word_rst_n),
            .word       (tag_word),
            .word_valid (tag_valid),
            .running    (),
            .slipped    ()
        );

        viepp_prbs7_check tag_check (
            .clk        (clk_word),
            .rst_n      (word_rst_n),
            .word       (tag_word),
            .word_valid (tag_valid),
            .error      (tag_error),
            .received   (tag_received),
            .checked    (tag_checked)
        );

        // LOG
        always @(posedge clk_word) begin
            if (window) $fdisplay(log_file, "counted %0d %0t %0d %0d %0d", b, $time, tag_checked,
                                  tag_received[7:0], tag_received[15:8]);
            if (slot_done && cal_busy[b]) $fdisplay(log_file, "vote %0d %0t %0d %0d", b, $time, ones_even, ones_odd);
        end

        always @(trim_even or trim_odd) $fdisplay(log_file, "trim %0d %0t %0d %0d", b, $time, trim_even, trim_odd);
    end

    logic started = 1'b0, finished = 1'b0;

    always @(posedge clk_word) begin
        if (|cal_busy) started <= 1'b1;
        if (started && !(|cal_busy) && !finished) begin
            finished <= 1'b1;
            $fdisplay(log_file, "done %0t", $time);
        end
    end

endmodule

// Stand-alone run of the same logic with every decision at 0, which plans the bench's clock.
module viepp_trim_settle_plan #(
    parameter int BITS = 3
);
    logic [10*BITS-1:0] trim;

    viepp_trim_settle_top #(.BITS(BITS)) top (
        .decision ('0),
        .trim     (trim)
    );

    always @(posedge top.finished) #1000 $finish;

    initial begin
        #10000000;
        $display("calibration did not end within 10 us");
        $finish;
    end
endmodule
