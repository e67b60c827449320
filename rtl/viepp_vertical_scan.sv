`timescale 1ps/1ps
`default_nettype none

// Vertical scan of one bit's reference trim, at the trained phase or, when the eye is taller than the span, at a crossing.
module viepp_vertical_scan
    import viepp_pkg::*;
#(
    parameter int DECISIONS  = 128,                    // decisions of both slicers in one window
    parameter int MIN_ERRORS = CROSSING_ERRORS,        // checker errors that mark the crossing
    parameter int MAX_STEPS  = CROSSING_STEPS,         // codes moved from the window at most, on each side
    parameter int TAU_PS     = REFERENCE_TAU_PS        // reference filter, slowest corner
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       clear,
    input  logic       start,
    input  logic       window_clear,                   // first cycle of every slot
    input  logic       slot_done,
    input  logic [6:0] left_edge,
    input  logic [6:0] right_edge,
    input  logic [7:0] errors,
    input  logic [7:0] ones_even,
    input  logic [7:0] ones_odd,
    input  logic [4:0] step_down,                      // codes taken off the crossing's balance, signed
    output logic [6:0] phase_code,
    output logic       phase_active,
    output logic [4:0] reference_trim,
    output logic       busy,
    output logic       at_trained_phase,               // both onsets lay inside the span
    output logic       no_crossing
);

    typedef enum logic [2:0] {IDLE, END_LOW, END_HIGH, ONSET_UP, ONSET_DOWN, FIND, BALANCE} phase_t;

    phase_t     phase;
    logic       clean, low_end_errors, reads_low, rightward;
    logic [4:0] low, high, upper_onset, probe;
    logic [4:0] steps;
    logic [2:0] bit_index;
    logic [4:0] kept, next_kept, step, lowered;
    logic signed [6:0] lowered_wide;

    assign clean     = errors == 8'd0;
    assign probe     = 5'((6'(low) + 6'(high)) >> 1);
    assign next_kept = reads_low ? reference_trim : kept;
    assign step      = bit_index == 3'd0 ? 5'd0 : 5'd1 << (bit_index - 3'd1);
    assign lowered_wide = $signed({2'b00, next_kept}) - $signed({{2{step_down[4]}}, step_down});
    assign lowered      = lowered_wide < 0 ? 5'd0 : lowered_wide > 7'sd31 ? 5'd31 : lowered_wide[4:0];

    // BALANCE BAND
    // Each reference code is counted at the band's phases, the codes on a fixed grid of
    // BAND_STEP, and the ones are summed. A window holds two decisions less in this state,
    // exactly two PRBS7 periods, so each slicer decides every pattern once, a phase inside
    // the eye adds nothing to the balance, and the grid keeps the sum the same wherever the
    // walk stopped. A walk to the right meets the crossing from its other side, so the band
    // is mirrored there.
    logic [6:0]  band_first, band_start, band_lowest;
    logic [7:0]  band_last, band_top, band_next;
    logic [12:0] ones_sum, next_ones_sum;
    logic [3:0]  band_slots, next_band_slots;
    logic        band_end;

    logic [6:0] band_before;
    logic [7:0] band_after;

    assign band_before     = rightward ? 7'(BAND_ABOVE) : 7'(BAND_BELOW);
    assign band_after      = rightward ? 8'(BAND_BELOW) : 8'(BAND_ABOVE);
    assign band_lowest     = phase_code >= band_before ? phase_code - band_before : 7'd0;
    assign band_start      = (band_lowest + 7'(BAND_STEP - 1)) & ~7'(BAND_STEP - 1);
    assign band_top        = 8'(phase_code) + band_after;
    assign band_next       = 8'(phase_code) + 8'(BAND_STEP);
    assign band_end        = band_next > band_last;
    assign next_ones_sum   = ones_sum + 13'(ones_even) + 13'(ones_odd);
    assign next_band_slots = band_slots + 4'd1;
    // PRBS7 holds 64 ones in 127 bits, which sets the balance.
    assign reads_low = 20'(next_ones_sum) * 20'd127 > 20'(next_band_slots) * 20'((DECISIONS - 2) * 64);

    // REFERENCE SETTLING
    // After each trim change this bit ignores the shared slots until vref has settled to a
    // quarter of a trim code, ln(4 * step) time constants. A slot counts only if the wait was
    // over when it began, because its settle already covers the path from the slicers.
    localparam int WAIT_LONGEST = int'($ceil(real'(TAU_PS) * $ln(real'(REFERENCE_QUARTER * 31)) / WORD_PS));
    localparam int WAIT_BITS    = $clog2(WAIT_LONGEST + 1);

    logic [WAIT_BITS-1:0] wait_words [32];
    logic [WAIT_BITS-1:0] wait_left;
    logic [4:0]           trim_before, trim_step;
    logic                 settled, slot_settled, slot_counts;

    assign wait_words[0] = '0;
    for (genvar s = 1; s < 32; s++) begin : waits
        localparam int WORDS = int'($ceil(real'(TAU_PS) * $ln(real'(REFERENCE_QUARTER * s)) / WORD_PS));
        assign wait_words[s] = WAIT_BITS'(WORDS);
    end

    assign trim_step   = reference_trim > trim_before ? reference_trim - trim_before : trim_before - reference_trim;
    assign settled     = wait_left == '0 && trim_step == '0;
    assign slot_counts = slot_done && slot_settled;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trim_before  <= 5'd16;
            wait_left    <= '0;
            slot_settled <= 1'b0;
        end else begin
            trim_before <= reference_trim;
            if (trim_step != '0)       wait_left <= wait_words[trim_step];
            else if (wait_left != '0)  wait_left <= wait_left - 1'b1;
            if (window_clear)          slot_settled <= settled;
            else if (!settled)         slot_settled <= 1'b0;
        end
    end

    assign busy         = phase != IDLE || !settled;
    assign phase_active = phase == FIND || phase == BALANCE;

    // First phase of a walk, next to the window on the side given. A window that ends at
    // code 127 leaves no phase on its right.
    task automatic walk_from(input logic right);
        rightward <= right;
        steps     <= '0;
        if (right && right_edge == 7'd127) begin
            no_crossing <= 1'b1;
            phase       <= IDLE;
        end else begin
            phase_code <= right ? right_edge + 7'd1 : left_edge - 7'd1;
            phase      <= FIND;
        end
    endtask

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase            <= IDLE;
            low_end_errors   <= 1'b0;
            rightward        <= 1'b0;
            low              <= '0;
            high             <= '0;
            upper_onset      <= '0;
            steps            <= '0;
            bit_index        <= '0;
            kept             <= '0;
            band_first       <= '0;
            band_last        <= '0;
            ones_sum         <= '0;
            band_slots       <= '0;
            phase_code       <= '0;
            reference_trim   <= 5'd16;
            at_trained_phase <= 1'b0;
            no_crossing      <= 1'b0;
        end else if (clear) begin
            phase            <= IDLE;
            reference_trim   <= 5'd16;
            at_trained_phase <= 1'b0;
            no_crossing      <= 1'b0;
        end else if (start) begin
            phase            <= END_LOW;
            rightward        <= 1'b0;
            reference_trim   <= 5'd0;
            at_trained_phase <= 1'b0;
            no_crossing      <= 1'b0;
        end else if (slot_counts) begin
            case (phase)
                // SPAN ENDS AT THE TRAINED PHASE
                END_LOW: begin
                    low_end_errors <= !clean;
                    reference_trim <= 5'd31;
                    phase          <= END_HIGH;
                end

                END_HIGH: begin
                    if (low_end_errors && !clean) begin
                        low            <= 5'd16;
                        high           <= 5'd31;
                        reference_trim <= 5'd23;
                        phase          <= ONSET_UP;
                    end else begin
                        reference_trim <= 5'd16;
                        walk_from(left_edge == 7'd0);
                    end
                end

                // ERROR ONSETS ABOVE AND BELOW
                // low and high bracket the onset, with errors on the far side of the span.
                ONSET_UP: begin
                    if (clean) low <= probe;
                    else       high <= probe;
                    if ((clean ? high - probe : probe - low) <= 5'd1) begin
                        upper_onset    <= clean ? high : probe;
                        low            <= 5'd0;
                        high           <= 5'd16;
                        reference_trim <= 5'd8;
                        phase          <= ONSET_DOWN;
                    end else begin
                        reference_trim <= clean ? 5'((6'(probe) + 6'(high)) >> 1) : 5'((6'(low) + 6'(probe)) >> 1);
                    end
                end

                ONSET_DOWN: begin
                    if (clean) high <= probe;
                    else       low <= probe;
                    if ((clean ? probe - low : high - probe) <= 5'd1) begin
                        reference_trim   <= 5'((6'(clean ? low : probe) + 6'(upper_onset)) >> 1);
                        at_trained_phase <= 1'b1;
                        phase            <= IDLE;
                    end else begin
                        reference_trim <= clean ? 5'((6'(low) + 6'(probe)) >> 1) : 5'((6'(probe) + 6'(high)) >> 1);
                    end
                end

                // CROSSING NEXT TO THE WINDOW
                // The walk goes left first, and turns right from the window when it reaches
                // code 0, because the left crossing may then lie below the range.
                FIND: begin
                    if (errors >= 8'(MIN_ERRORS)) begin
                        band_first     <= band_start;
                        band_last      <= band_top > 8'd127 ? 8'd127 : band_top;
                        phase_code     <= band_start;
                        ones_sum       <= '0;
                        band_slots     <= '0;
                        bit_index      <= 3'd4;
                        kept           <= '0;
                        reference_trim <= 5'd16;
                        phase          <= BALANCE;
                    end else if (!rightward && phase_code == 7'd0) begin
                        walk_from(1'b1);
                    end else if ((rightward && phase_code == 7'd127) || steps == 5'(MAX_STEPS - 1)) begin
                        no_crossing <= 1'b1;
                        phase       <= IDLE;
                    end else begin
                        phase_code <= rightward ? phase_code + 7'd1 : phase_code - 7'd1;
                        steps      <= steps + 5'd1;
                    end
                end

                // Highest code at which the band still reads more ones than the pattern holds
                BALANCE: begin
                    if (!band_end) begin
                        phase_code <= band_next[6:0];
                        ones_sum   <= next_ones_sum;
                        band_slots <= next_band_slots;
                    end else begin
                        phase_code <= band_first;
                        ones_sum   <= '0;
                        band_slots <= '0;
                        kept       <= next_kept;
                        if (bit_index == 3'd0) begin
                            reference_trim <= lowered;
                            phase          <= IDLE;
                        end else begin
                            reference_trim <= next_kept | step;
                            bit_index      <= bit_index - 3'd1;
                        end
                    end
                end

                default: ;
            endcase
        end
    end

endmodule

`default_nettype wire
