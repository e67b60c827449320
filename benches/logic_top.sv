`timescale 1ps/1ps

// Simulation-only wrapper that places both dies side by side for the cocotb logic bench.
module viepp_logic_top #(
    parameter int LANES = 17,
    parameter int DEPTH = 8                              // decision groups held per bit
) (
    input  logic                    rst_n_tx,
    input  logic                    rst_n_rx,
    input  logic                    far_silent,          // cuts the transmitting die's sideband answers
    input  logic [15:0]             rx_clock_phase_ps,   // receiving die's word clock against the transmitting die's
    input  logic [LANES*16-1:0]     ck2o_phase_ps,       // each bit's ck2o rising edge after each multiple of 500 ps
    input  logic [15:0]             unknown_start_ps,    // rx_q is X from here after each ck2o rising edge
    input  logic [15:0]             unknown_end_ps,      // ... until here, when it takes the new group
    input  logic [2*LANES*8-1:0]    model_q,             // decisions from the lane model, two groups a bit, earlier group low
    input  logic [15:0][15:0]       tx_word,
    input  logic [7:0]              reg_addr,
    input  logic [31:0]             reg_wdata,
    input  logic                    reg_write,
    input  logic                    reg_read
);

    // CLOCKS

    logic clk_word_tx = 1'b0;
    logic clk_half = 1'b0;
    logic clk_word_rx = 1'b0;
    logic clocks_on = 1'b0;

    // clk_half and clk_word_tx rise together, first at 250 ps
    initial begin
        forever begin
            #250 clk_half = 1'b1; clk_word_tx = 1'b1;
            #250 clk_half = 1'b0;
            #250 clk_half = 1'b1; clk_word_tx = 1'b0;
            #250 clk_half = 1'b0;
        end
    end

    // The phase inputs are read once cocotb has written them at time zero.
    initial begin
        #1;
        clocks_on = 1'b1;
        #(rx_clock_phase_ps);
        forever begin
            clk_word_rx = 1'b1;
            #500 clk_word_rx = 1'b0;
            #500;
        end
    end

    // DIES

    logic [LANES-1:0][7:0] tx_stream;
    logic [15:0]           segment_fn;
    logic                  tx_sb_out_clk, tx_sb_out_data;
    logic                  rx_sb_out_clk, rx_sb_out_data;
    logic                  tx_link_up;

    logic [LANES-1:0]      ck2o;
    logic [LANES-1:0][7:0] rx_q;
    logic [15:0][15:0]     rx_word;
    logic [LANES-1:0][4:0] trim_even, trim_odd, reference_trim;
    logic [LANES-1:0][6:0] deskew;
    logic [LANES-1:0]      calibrate, divider_reset;
    logic                  term_en, ref_sel;
    logic [31:0]           reg_rdata;
    logic                  rx_link_up, slice_failed;

    viepp_tx #(.LANES(LANES)) tx (
        .clk_word    (clk_word_tx),
        .clk_half    (clk_half),
        .rst_n       (rst_n_tx),
        .tx_word     (tx_word),
        .tx_stream   (tx_stream),
        .segment_fn  (segment_fn),
        .sb_out_clk  (tx_sb_out_clk),
        .sb_out_data (tx_sb_out_data),
        .sb_in_clk   (rx_sb_out_clk),
        .sb_in_data  (rx_sb_out_data),
        .link_up     (tx_link_up)
    );

    viepp_rx #(.LANES(LANES)) rx (
        .clk_word       (clk_word_rx),
        .rst_n          (rst_n_rx),
        .ck2o           (ck2o),
        .rx_q           (rx_q),
        .rx_word        (rx_word),
        .trim_even      (trim_even),
        .trim_odd       (trim_odd),
        .deskew         (deskew),
        .reference_trim (reference_trim),
        .calibrate      (calibrate),
        .divider_reset  (divider_reset),
        .term_en        (term_en),
        .ref_sel        (ref_sel),
        .reg_addr       (reg_addr),
        .reg_wdata      (reg_wdata),
        .reg_write      (reg_write),
        .reg_read       (reg_read),
        .reg_rdata      (reg_rdata),
        .sb_out_clk     (rx_sb_out_clk),
        .sb_out_data    (rx_sb_out_data),
        .sb_in_clk      (far_silent ? 1'b0 : tx_sb_out_clk),
        .sb_in_data     (far_silent ? 1'b0 : tx_sb_out_data),
        .link_up        (rx_link_up),
        .slice_failed   (slice_failed)
    );

    // DECISION QUEUES

    // The streams are sampled at each falling edge of clk_half, and cocotb reads the last two
    // groups of every bit at each rising edge of clk_word_tx. It writes their decisions to
    // model_q at once, and they are pushed at the next falling edge of clk_word_tx.
    // Three groups of zeros are held from the start, so a bit's ck2o can rise before the first push.
    logic [1:0][LANES*8-1:0] stream_pair = '0;
    logic [7:0] queue [LANES][DEPTH];
    int unsigned write_count = 3;
    int unsigned read_count [LANES];
    int unsigned queue_faults = 0;                       // underflows and overflows, read by cocotb

    initial begin
        for (int b = 0; b < LANES; b++) begin
            read_count[b] = 0;
            for (int k = 0; k < DEPTH; k++) queue[b][k] = 8'h00;
        end
    end

    always @(negedge clk_half) stream_pair <= {tx_stream, stream_pair[1]};

    always @(negedge clk_word_tx) write_count <= write_count + 2;

    // CK2O AND CAPTURE MODEL

    // Each bit's ck2o rises at a multiple of 500 ps plus its own phase. A phase that moves
    // stretches or shortens one period, and a rising edge that would land before the last
    // falling edge moves on by a whole period.
    // rx_q is X over the setup and hold window around each change, so a capture clocked
    // by anything but the bit's own ck2o can read X.
    // The analog side retimes divider_reset, which is taken here at each rising edge's place
    // and acts one period later. A held divider gives no ck2o edge and its groups are lost,
    // and after release it restarts on its own rising edge.
    int unsigned divider_stops = 0;                      // ck2o periods left out

    for (genvar b = 0; b < LANES; b++) begin : bits
        longint period_start;
        longint rise;
        longint now;                                     // this process's own time, kept without $time calls
        logic [7:0] group;
        logic retimed_reset, stopped;

        // Each bit stores its own two groups with constant selects, which Icarus runs faster
        // than one loop over every bit.
        always @(negedge clk_word_tx) begin
            queue[b][write_count % DEPTH] = model_q[b*8 +: 8];
            queue[b][(write_count + 1) % DEPTH] = model_q[(LANES + b)*8 +: 8];
            if (write_count + 2 - read_count[b] > DEPTH) queue_faults = queue_faults + 1;
        end

        initial begin
            ck2o[b] = 1'b0;
            rx_q[b] = 8'h00;
            retimed_reset = 1'b0;
            period_start = 0;
            wait (clocks_on);
            now = $time;
            forever begin
                period_start = period_start + 500;
                rise = period_start + ck2o_phase_ps[b*16 +: 16];
                while (rise <= now) begin
                    period_start = period_start + 500;
                    rise = rise + 500;
                end
                #(rise - now);
                now = rise + 250;
                stopped = retimed_reset;
                retimed_reset = divider_reset[b] !== 1'b0;
                if (stopped) begin
                    divider_stops = divider_stops + 1;
                    read_count[b] = read_count[b] + 1;
                    #250;
                    continue;
                end
                ck2o[b] = 1'b1;

                if (read_count[b] >= write_count) begin
                    queue_faults = queue_faults + 1;
                    group = 8'hxx;
                end else begin
                    group = queue[b][read_count[b] % DEPTH];
                end
                read_count[b] = read_count[b] + 1;

                // scheduled from the rising edge, so that the process wakes twice a period
                rx_q[b] <= #(unknown_start_ps) 8'hxx;
                rx_q[b] <= #(unknown_end_ps) group;
                #250 ck2o[b] = 1'b0;
            end
        end
    end

    // CODE CHANGES AND DIVIDER RESETS
    // Every change of a bit's deskew code must be followed by its divider reset within two
    // words, and no reset may fall inside a counting window. Both are read at the falling
    // edge, away from the die's own updates.
    int unsigned code_changes = 0;
    int unsigned changes_without_reset = 0;
    int unsigned resets_in_window = 0;

    for (genvar b = 0; b < LANES; b++) begin : resets
        logic [6:0] code_before;
        int unsigned words_left = 0;

        always @(negedge clk_word_rx) begin
            if (!rst_n_rx) begin
                words_left = 0;
            end else if (deskew[b] !== code_before) begin
                if (words_left != 0 && divider_reset[b] !== 1'b1) changes_without_reset = changes_without_reset + 1;
                code_changes = code_changes + 1;
                words_left = 2;
            end else if (words_left != 0) begin
                if (divider_reset[b] === 1'b1) begin
                    words_left = 0;
                end else begin
                    words_left = words_left - 1;
                    if (words_left == 0) changes_without_reset = changes_without_reset + 1;
                end
            end
            if (rst_n_rx && rx.window && divider_reset[b] === 1'b1) resets_in_window = resets_in_window + 1;
            code_before = deskew[b];
        end
    end

    // RECOVERY AFTER A DIVIDER RESET
    // After a stop the first word that a bit's checker takes joins a stale history to the
    // new groups, and can hold a group from before the stop, so a counting window must begin
    // with the second word checked after the restart or later. recovery_margin holds the
    // fewest words between that word and the opening of the next window.
    int unsigned early_window_words = 0;
    int recovery_margin = 1 << 30;

    for (genvar b = 0; b < LANES; b++) begin : recovery
        int unsigned checked_words = 2;
        int words_since = 0;
        logic waiting = 1'b0;

        always @(negedge clk_word_rx) begin
            if (!rst_n_rx || divider_reset[b] === 1'b1 || bits[b].stopped === 1'b1 || rx.lane_running[b] !== 1'b1) begin
                checked_words = 0;
                words_since = 0;
                waiting = 1'b1;
            end else begin
                if (rx.bits[b].checked === 1'b1 && checked_words < 2) checked_words = checked_words + 1;
                if (rx.window === 1'b1) begin
                    if (checked_words < 2) begin
                        early_window_words = early_window_words + 1;
                    end else if (waiting) begin
                        if (words_since < recovery_margin) recovery_margin = words_since;
                        waiting = 1'b0;
                    end
                end else if (checked_words == 2 && waiting) begin
                    words_since = words_since + 1;
                end
            end
        end
    end

    // OBSERVED SIGNALS

    // One vector for cocotb to read at each word: stream groups, codes, route
    logic [2*LANES*8 + LANES*(5+5+7+5+1) + 18 - 1:0] observed;
    assign observed = {ref_sel, term_en, segment_fn, calibrate, reference_trim, deskew,
                       trim_odd, trim_even, stream_pair};

endmodule
