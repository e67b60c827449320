`timescale 1ps/1ps
`default_nettype none

// Deskew of one bit by eye centring: coarse sweep, refinement of both window edges, centre.
module viepp_deskew_search
    import viepp_pkg::*;
(
    input  logic       clk,
    input  logic       rst_n,
    input  logic       clear,
    input  logic       start,
    input  logic       slot_done,
    input  logic [7:0] errors,
    output logic [6:0] code,
    output logic       busy,
    output logic       no_window,
    output logic [6:0] left_edge,                      // first code of the window
    output logic [6:0] right_edge                      // last code of the window
);

    localparam logic [6:0] LAST_POINT = 7'(DESKEW_COARSE_POINTS - 1);
    localparam logic [6:0] STEP       = 7'(COARSE_STEP);

    // Coarse points are every second code, and the last one is code 127.
    function automatic logic [6:0] point_code(input logic [6:0] point);
        return point == LAST_POINT ? 7'd127 : {point[5:0], 1'b0};
    endfunction

    function automatic logic [6:0] middle(input logic [6:0] low, input logic [6:0] high);
        return 7'((8'(low) + 8'(high)) >> 1);
    endfunction

    typedef enum logic [2:0] {IDLE, COARSE, LEFT, RIGHT, DONE} phase_t;

    phase_t     phase;
    logic [6:0] point;
    logic       clean;

    assign clean = errors == 8'd0;

    // WINDOW TRACKING
    // A run of error-free points is a window when errored points bound it on both sides.
    // Errors at code 0 or code 127 alone may be the flank of a crossing beyond the range, so
    // a window bounded by errored points inside the range is taken before a wider one that
    // is not.
    logic       in_run, run_inside;
    logic [6:0] run_start;
    logic       best_valid, best_inside;
    logic [6:0] best_start, best_end;
    logic [6:0] best_length;

    logic       next_best_valid, next_best_inside;
    logic [6:0] next_best_start, next_best_end;
    logic [6:0] next_best_length, run_length;

    assign run_length = point_code(point - 7'd1) - point_code(run_start);
    assign run_inside = run_start >= 7'd2 && point != LAST_POINT;

    always_comb begin
        next_best_valid  = best_valid;
        next_best_inside = best_inside;
        next_best_start  = best_start;
        next_best_end    = best_end;
        next_best_length = best_length;
        if (!clean && in_run && run_start != 7'd0
            && (!best_valid || {run_inside, run_length} > {best_inside, best_length})) begin
            next_best_valid  = 1'b1;
            next_best_inside = run_inside;
            next_best_start  = run_start;
            next_best_end    = point - 7'd1;
            next_best_length = run_length;
        end
    end

    // EDGE REFINEMENT
    // low and high bracket the edge, and a code passes with at most EDGE_ERRORS errors over
    // the long count. Both coarse points were counted over a short window, so each is
    // measured again before the edge is taken next to it, and the bracket moves one coarse
    // step if the point reads the other way.
    logic [6:0] low, high, inner;
    logic       low_checked, high_checked;
    logic       pass;
    logic [6:0] next_low, next_high;
    logic       next_low_checked, next_high_checked, settled, lost;
    logic [7:0] stepped_up;
    logic [6:0] step_code;

    // The select is taken outside always_comb, where Icarus warns that it is not fully supported.
    assign pass       = errors <= 8'(EDGE_ERRORS);
    assign inner      = point_code(best_end);
    assign stepped_up = 8'(high) + 8'(STEP);
    assign step_code  = stepped_up[6:0];

    always_comb begin
        next_low          = low;
        next_high         = high;
        next_low_checked  = low_checked;
        next_high_checked = high_checked;
        lost              = 1'b0;
        if (phase == LEFT) begin
            if (code == high && !pass) begin
                lost              = code >= inner;
                next_low          = code;
                next_low_checked  = 1'b1;
                next_high         = stepped_up >= 8'(inner) ? inner : step_code;
                next_high_checked = 1'b0;
            end else if (code == low && pass) begin
                lost              = code == 7'd0;
                next_high         = code;
                next_high_checked = 1'b1;
                next_low          = code >= STEP ? code - STEP : 7'd0;
                next_low_checked  = 1'b0;
            end else if (pass) begin
                next_high         = code;
                next_high_checked = 1'b1;
            end else begin
                next_low         = code;
                next_low_checked = 1'b1;
            end
        end else begin
            if (code == low && !pass) begin
                next_high         = code;
                next_high_checked = 1'b1;
                next_low          = code >= left_edge + STEP ? code - STEP : left_edge;
                next_low_checked  = code < left_edge + STEP;
            end else if (code == high && pass) begin
                lost              = code == 7'd127;
                next_low          = code;
                next_low_checked  = 1'b1;
                next_high         = stepped_up >= 8'd127 ? 7'd127 : step_code;
                next_high_checked = 1'b0;
            end else if (pass) begin
                next_low         = code;
                next_low_checked = 1'b1;
            end else begin
                next_high         = code;
                next_high_checked = 1'b1;
            end
        end
    end

    assign settled = next_high - next_low <= 7'd1 && next_low_checked && next_high_checked;

    // Next code to measure: the middle of a wide bracket, else the unchecked end, window side first.
    logic [6:0] next_probe;

    always_comb begin
        if (next_high - next_low >= 7'd2)
            next_probe = middle(next_low, next_high);
        else if (phase == LEFT)
            next_probe = next_high_checked ? next_low : next_high;
        else
            next_probe = next_low_checked ? next_high : next_low;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase           <= IDLE;
            point           <= '0;
            in_run          <= 1'b0;
            run_start       <= '0;
            best_valid      <= 1'b0;
            best_inside     <= 1'b0;
            best_start      <= '0;
            best_end        <= '0;
            best_length     <= '0;
            low             <= '0;
            high            <= '0;
            low_checked     <= 1'b0;
            high_checked    <= 1'b0;
            code            <= '0;
            no_window       <= 1'b0;
            left_edge       <= '0;
            right_edge      <= '0;
        end else if (clear) begin
            phase     <= IDLE;
            code      <= '0;
            no_window <= 1'b0;
        end else if (start) begin
            phase           <= COARSE;
            point           <= '0;
            in_run          <= 1'b0;
            best_valid      <= 1'b0;
            code            <= '0;
            no_window       <= 1'b0;
            left_edge       <= '0;
            right_edge      <= '0;
        end else if (slot_done) begin
            case (phase)
                COARSE: begin
                    best_valid  <= next_best_valid;
                    best_inside <= next_best_inside;
                    best_start  <= next_best_start;
                    best_end    <= next_best_end;
                    best_length <= next_best_length;
                    if (clean && !in_run) begin
                        in_run    <= 1'b1;
                        run_start <= point;
                    end else if (!clean) begin
                        in_run <= 1'b0;
                    end

                    if (point != LAST_POINT) begin
                        point <= point + 7'd1;
                        code  <= point_code(point + 7'd1);
                    end else if (next_best_valid) begin
                        phase        <= LEFT;
                        low          <= point_code(next_best_start - 7'd1);
                        high         <= point_code(next_best_start);
                        low_checked  <= 1'b0;
                        high_checked <= 1'b0;
                        code         <= middle(point_code(next_best_start - 7'd1), point_code(next_best_start));
                    end else begin
                        phase     <= DONE;
                        no_window <= 1'b1;
                        code      <= '0;
                    end
                end

                LEFT: begin
                    if (lost) begin
                        phase     <= DONE;
                        no_window <= 1'b1;
                        code      <= '0;
                    end else if (settled) begin
                        left_edge    <= next_high;
                        phase        <= RIGHT;
                        low          <= inner;
                        high         <= point_code(best_end + 7'd1);
                        low_checked  <= 1'b0;
                        high_checked <= 1'b0;
                        code         <= middle(inner, point_code(best_end + 7'd1));
                    end else begin
                        low          <= next_low;
                        high         <= next_high;
                        low_checked  <= next_low_checked;
                        high_checked <= next_high_checked;
                        code         <= next_probe;
                    end
                end

                RIGHT: begin
                    if (lost) begin
                        phase     <= DONE;
                        no_window <= 1'b1;
                        code      <= '0;
                    end else if (settled) begin
                        right_edge <= next_low;
                        phase      <= DONE;
                        // Lower of the two middle codes when the window holds an even count,
                        // because noise erodes the early edge, bounded by the ISI tail, more.
                        code       <= 7'((8'(left_edge) + 8'(next_low)) >> 1);
                    end else begin
                        low          <= next_low;
                        high         <= next_high;
                        low_checked  <= next_low_checked;
                        high_checked <= next_high_checked;
                        code         <= next_probe;
                    end
                end

                default: ;
            endcase
        end
    end

    assign busy = phase == COARSE || phase == LEFT || phase == RIGHT;

endmodule

`default_nettype wire
