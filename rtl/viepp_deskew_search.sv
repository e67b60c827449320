`timescale 1ps/1ps

// Deskew of one bit by eye centring: coarse sweep, binary refinement of both window edges, centre.
module viepp_deskew_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       clear,
    input  logic       start,
    input  logic       slot_done,
    input  logic [7:0] errors,
    output logic [6:0] code,
    output logic       busy,
    output logic       no_window,
    output logic [6:0] left_edge,                      // first error-free code of the window
    output logic [6:0] right_edge                      // last error-free code of the window
);

    localparam logic [5:0] LAST_POINT = 6'd32;

    // Coarse points are every fourth code, and the last one is code 127.
    function automatic logic [6:0] point_code(input logic [5:0] point);
        return point == LAST_POINT ? 7'd127 : {point[4:0], 2'b00};
    endfunction

    typedef enum logic [2:0] {IDLE, COARSE, LEFT, RIGHT, DONE} phase_t;

    phase_t     phase;
    logic [5:0] point;
    logic       clean;

    assign clean = errors == 8'd0;

    // WINDOW TRACKING
    // A run of error-free points counts only when errored points bound it on both sides.
    logic       in_run, run_bounded;
    logic [5:0] run_start;
    logic       best_valid;
    logic [5:0] best_start, best_end;
    logic [6:0] best_length;

    logic       next_best_valid;
    logic [5:0] next_best_start, next_best_end;
    logic [6:0] next_best_length, run_length;

    assign run_length = point_code(point - 6'd1) - point_code(run_start);

    always_comb begin
        next_best_valid  = best_valid;
        next_best_start  = best_start;
        next_best_end    = best_end;
        next_best_length = best_length;
        if (!clean && in_run && run_bounded && (!best_valid || run_length > best_length)) begin
            next_best_valid  = 1'b1;
            next_best_start  = run_start;
            next_best_end    = point - 6'd1;
            next_best_length = run_length;
        end
    end

    // EDGE REFINEMENT
    // low is the code known on the left of the edge and high the one on its right.
    logic [6:0] low, high, probe;

    assign probe = 7'((8'(low) + 8'(high)) >> 1);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase       <= IDLE;
            point       <= '0;
            in_run      <= 1'b0;
            run_bounded <= 1'b0;
            run_start   <= '0;
            best_valid  <= 1'b0;
            best_start  <= '0;
            best_end    <= '0;
            best_length <= '0;
            low         <= '0;
            high        <= '0;
            code        <= '0;
            no_window   <= 1'b0;
            left_edge   <= '0;
            right_edge  <= '0;
        end else if (clear) begin
            phase     <= IDLE;
            code      <= '0;
            no_window <= 1'b0;
        end else if (start) begin
            phase      <= COARSE;
            point      <= '0;
            in_run     <= 1'b0;
            best_valid <= 1'b0;
            code       <= '0;
            no_window  <= 1'b0;
            left_edge  <= '0;
            right_edge <= '0;
        end else if (slot_done) begin
            case (phase)
                COARSE: begin
                    best_valid  <= next_best_valid;
                    best_start  <= next_best_start;
                    best_end    <= next_best_end;
                    best_length <= next_best_length;
                    if (clean && !in_run) begin
                        in_run      <= 1'b1;
                        run_start   <= point;
                        run_bounded <= point != 6'd0;
                    end else if (!clean) begin
                        in_run <= 1'b0;
                    end

                    if (point != LAST_POINT) begin
                        point <= point + 6'd1;
                        code  <= point_code(point + 6'd1);
                    end else if (next_best_valid) begin
                        phase <= LEFT;
                        low   <= point_code(next_best_start - 6'd1);
                        high  <= point_code(next_best_start);
                        code  <= 7'((8'(point_code(next_best_start - 6'd1)) + 8'(point_code(next_best_start))) >> 1);
                    end else begin
                        phase     <= DONE;
                        no_window <= 1'b1;
                        code      <= '0;
                    end
                end

                LEFT: begin
                    if (clean) high <= probe;
                    else       low <= probe;
                    if ((clean ? probe - low : high - probe) <= 7'd1) begin
                        left_edge <= clean ? probe : high;
                        phase     <= RIGHT;
                        low       <= point_code(best_end);
                        high      <= point_code(best_end + 6'd1);
                        code      <= 7'((8'(point_code(best_end)) + 8'(point_code(best_end + 6'd1))) >> 1);
                    end else begin
                        code <= clean ? 7'((8'(low) + 8'(probe)) >> 1) : 7'((8'(probe) + 8'(high)) >> 1);
                    end
                end

                RIGHT: begin
                    if (clean) low <= probe;
                    else       high <= probe;
                    if ((clean ? high - probe : probe - low) <= 7'd1) begin
                        right_edge <= clean ? probe : low;
                        phase      <= DONE;
                        // lower of the two middle codes when the window holds an even count
                        code       <= 7'((8'(left_edge) + 8'(clean ? probe : low)) >> 1);
                    end else begin
                        code <= clean ? 7'((8'(probe) + 8'(high)) >> 1) : 7'((8'(low) + 8'(probe)) >> 1);
                    end
                end

                default: ;
            endcase
        end
    end

    assign busy = phase == COARSE || phase == LEFT || phase == RIGHT;

endmodule
