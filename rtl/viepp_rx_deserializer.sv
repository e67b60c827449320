`timescale 1ps/1ps
`default_nettype none

// One bit's 1:2 stage on its own ck2o and the Gray-pointer FIFO into clk_word.
module viepp_rx_deserializer #(
    parameter int START_LEVEL = 2                      // words held before reading starts
) (
    input  logic        ck2o,
    input  logic [7:0]  rx_q,
    input  logic        rst_n,
    input  logic        clk_word,
    input  logic        word_rst_n,
    output logic [15:0] word,
    output logic        word_valid,
    output logic        running,
    output logic        slipped
);

    localparam int DEPTH = 8;

    // CK2O DOMAIN RESET
    // rx_q changes just after the rising edge of ck2o, so this domain runs on the falling edge.
    logic [1:0] reset_pipe;
    logic       lane_rst_n;

    always_ff @(negedge ck2o or negedge rst_n) begin
        if (!rst_n) reset_pipe <= 2'b00;
        else        reset_pipe <= {reset_pipe[0], 1'b1};
    end

    assign lane_rst_n = reset_pipe[1];

    // CAPTURE AND PAIRING
    logic [7:0]  first_group;
    logic        second;
    logic [3:0]  write_binary, write_gray;
    logic [15:0] storage [DEPTH];
    logic [3:0]  next_binary;

    assign next_binary = write_binary + 1'b1;

    always_ff @(negedge ck2o or negedge lane_rst_n) begin
        if (!lane_rst_n) begin
            first_group  <= '0;
            second       <= 1'b0;
            write_binary <= '0;
            write_gray   <= '0;
            for (int i = 0; i < DEPTH; i++) storage[i] <= '0;
        end else begin
            second <= ~second;
            if (!second) begin
                first_group <= rx_q;
            end else begin
                storage[write_binary[2:0]] <= {rx_q, first_group};
                write_binary <= next_binary;
                write_gray   <= next_binary ^ (next_binary >> 1);
            end
        end
    end

    // READ SIDE
    logic [3:0] write_gray_synced, write_synced, read_binary, level;

    viepp_sync #(.WIDTH(4)) sync_pointer (
        .clk   (clk_word),
        .rst_n (word_rst_n),
        .d     (write_gray),
        .q     (write_gray_synced)
    );

    // Gray decode written out, because Icarus runs a function call on every word far slower
    assign write_synced = write_gray_synced ^ (write_gray_synced >> 1) ^ (write_gray_synced >> 2)
                          ^ (write_gray_synced >> 3);
    assign level = write_synced - read_binary;

    // An empty FIFO stops reading until START_LEVEL words are back, and a nearly full one
    // drops words to return to START_LEVEL. Both are flagged as a slip.
    always_ff @(posedge clk_word or negedge word_rst_n) begin
        if (!word_rst_n) begin
            read_binary <= '0;
            running     <= 1'b0;
            word        <= '0;
            word_valid  <= 1'b0;
            slipped     <= 1'b0;
        end else begin
            slipped    <= 1'b0;
            word_valid <= 1'b0;
            if (!running) begin
                if (level >= 4'(START_LEVEL)) running <= 1'b1;
            end else if (level == 4'd0) begin
                running <= 1'b0;
                slipped <= 1'b1;
            end else if (level >= 4'(DEPTH - 1)) begin
                read_binary <= write_synced - 4'(START_LEVEL);
                slipped     <= 1'b1;
            end else begin
                word        <= storage[read_binary[2:0]];
                word_valid  <= 1'b1;
                read_binary <= read_binary + 1'b1;
            end
        end
    end

endmodule

`default_nettype wire
