`timescale 1ps/1ps
`default_nettype none

// Constants and helpers shared by both dies of the slice.
package viepp_pkg;

    /* verilator lint_off UNUSEDPARAM */

    // SEGMENT FUNCTIONS
    localparam logic [15:0] SEGMENTS_LONG  = 16'b01_01_01_01_01_01_01_10;
    localparam logic [15:0] SEGMENTS_SHORT = 16'b01_01_01_01_11_11_11_11;

    localparam logic ROUTE_LONG  = 1'b0;
    localparam logic ROUTE_SHORT = 1'b1;

    // TRANSMIT PATTERNS
    localparam logic [1:0] PATTERN_USER  = 2'd0;
    localparam logic [1:0] PATTERN_PRBS  = 2'd1;
    localparam logic [1:0] PATTERN_ALIGN = 2'd2;

    // Alignment frame, four words, bit 0 first. The first word is the marker, and every
    // other 16-bit window of the repeated frame differs from it in at least 6 bits.
    localparam logic [15:0] ALIGN_MARKER = 16'he7d5;

    function automatic logic [15:0] align_word(input logic [1:0] index);
        case (index)
            2'd0:    return ALIGN_MARKER;
            2'd1:    return 16'h6286;
            2'd2:    return 16'h29ae;
            default: return 16'h86e1;
        endcase
    endfunction

    // SIDEBAND MESSAGES
    localparam logic [2:0] MESSAGE_TRAIN_START = 3'd1;
    localparam logic [2:0] MESSAGE_PATTERN     = 3'd2;
    localparam logic [2:0] MESSAGE_CAL_DONE    = 3'd3;
    localparam logic [2:0] MESSAGE_DESKEW_DONE = 3'd4;
    localparam logic [2:0] MESSAGE_REPAIR      = 3'd5;
    localparam logic [2:0] MESSAGE_LINK_UP     = 3'd6;
    localparam logic [2:0] MESSAGE_ANSWER      = 3'd7;

    localparam int FRAME_BITS = 18;                     // tag, type, payload and CRC

    // CRC-8, x^8 + x^2 + x + 1, zero initial value, message sent MSB first
    function automatic logic [7:0] crc8(input logic [9:0] message);
        logic [7:0] crc;
        logic       feedback;
        crc = 8'h00;
        for (int i = 9; i >= 0; i--) begin
            feedback = crc[7] ^ message[i];
            crc = {crc[6:0], 1'b0} ^ (feedback ? 8'h07 : 8'h00);
        end
        return crc;
    endfunction

    // PRBS7
    // The state holds the last seven bits with the newest in bit 0, and x^7 + x^6 + 1
    // gives x[n] = x[n-7] ^ x[n-6].
    function automatic logic [6:0] prbs7_advance(input logic [6:0] state, input int steps);
        logic [6:0] next;
        next = state;
        for (int i = 0; i < steps; i++) next = {next[5:0], next[6] ^ next[5]};
        return next;
    endfunction

    // Ones counted in pairs, nibbles, bytes and halves rather than in a loop, because Icarus
    // runs a looped function several times slower and the monitors call this every word.
    function automatic logic [15:0] popcount_mask(input logic [15:0] value);
        logic [15:0] count;
        count = value - ((value >> 1) & 16'h5555);
        count = (count & 16'h3333) + ((count >> 2) & 16'h3333);
        count = (count + (count >> 4)) & 16'h0f0f;
        return (count + (count >> 8)) & 16'h001f;
    endfunction

    function automatic logic [5:0] count_ones(input logic [31:0] value);
        return 6'(popcount_mask(value[15:0]) + popcount_mask(value[31:16]));
    endfunction

    // DESKEW AND REFERENCE SCAN
    localparam int COARSE_STEP          = 2;            // codes between coarse deskew points
    localparam int DESKEW_COARSE_POINTS = 65;           // codes 0, 2, ..., 126 and 127
    localparam int EDGE_ERRORS          = 1;            // errors a code may show in the long edge count
    localparam int CROSSING_ERRORS      = 16;           // checker errors in one window at the eye crossing
    localparam int CROSSING_STEPS       = 24;           // codes the reference scan moves from a window, each side
    localparam int BAND_BELOW           = 12;           // balance band, codes left of the crossing's first errors
    localparam int BAND_ABOVE           = 8;            // and right of them
    localparam int BAND_STEP            = 2;            // a power of two
    localparam int BAND_PHASES          = (BAND_BELOW + BAND_ABOVE) / BAND_STEP + 1;

    // REFERENCE SETTLING
    // rx_reference's filter node at ss on the short route: 2 pF * 1.10 behind 1.15 * (25 kohm
    // of the pad resistors in parallel with the 500 kohm trim path). The long route's centring
    // leg lowers it to 56.9 ns.
    localparam int WORD_PS           = 1000;
    localparam int REFERENCE_TAU_PS  = 60240;
    localparam int REFERENCE_QUARTER = 4;            // settled to a quarter of a trim code
    // The longest wait, for a step across the whole trim range
    localparam int REFERENCE_WAIT_LONGEST = int'($ceil(real'(REFERENCE_TAU_PS)
                                                       * $ln(real'(REFERENCE_QUARTER * 31)) / WORD_PS));

    // TRAINING STATES
    localparam logic [3:0] STATE_RESET       = 4'd0;
    localparam logic [3:0] STATE_START       = 4'd1;
    localparam logic [3:0] STATE_CALIBRATE   = 4'd2;
    localparam logic [3:0] STATE_DESKEW      = 4'd3;
    localparam logic [3:0] STATE_VSCAN       = 4'd4;
    localparam logic [3:0] STATE_REPAIR      = 4'd5;
    localparam logic [3:0] STATE_ALIGN_SEND  = 4'd6;
    localparam logic [3:0] STATE_ALIGN       = 4'd7;
    localparam logic [3:0] STATE_CHECK_SEND  = 4'd8;
    localparam logic [3:0] STATE_CHECK       = 4'd9;
    localparam logic [3:0] STATE_LINK_SEND   = 4'd10;
    localparam logic [3:0] STATE_LINK_UP     = 4'd11;
    localparam logic [3:0] STATE_FAILED      = 4'd15;

    /* verilator lint_on UNUSEDPARAM */

endpackage

`default_nettype wire
