`timescale 1ps/1ps
`default_nettype none

// Word alignment of one bit: bit rotation from the marker, then a delay of up to three words.
module viepp_word_align
    import viepp_pkg::*;
(
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:0] word,
    input  logic        search,                        // clears the lock while low
    input  logic [1:0]  frame_phase,
    input  logic [1:0]  delay,
    output logic        locked,
    output logic [3:0]  rotation,
    output logic [1:0]  arrival,
    output logic [15:0] aligned
);

    logic [15:0] previous;
    logic [31:0] pair;                                 // previous word first in time

    assign pair = {word, previous};

    // MARKER SEARCH
    // One process over all rotations, idle outside the search, because Icarus re-evaluates a
    // vector of separately assigned matches, and every process that reads it, once a bit.
    logic [3:0] match_rotation;
    logic       match_found;

    always_comb begin
        match_found    = 1'b0;
        match_rotation = '0;
        if (search) begin
            for (int r = 15; r >= 0; r--) begin
                if (pair[r +: 16] == ALIGN_MARKER) begin
                    match_found    = 1'b1;
                    match_rotation = 4'(r);
                end
            end
        end
    end

    // The marker must be seen twice at the same rotation and frame phase before the lock.
    logic       candidate;
    logic [3:0] candidate_rotation;
    logic [1:0] candidate_phase;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            previous           <= '0;
            candidate          <= 1'b0;
            candidate_rotation <= '0;
            candidate_phase    <= '0;
            locked             <= 1'b0;
            rotation           <= '0;
            arrival            <= '0;
        end else begin
            previous <= word;
            if (!search) begin
                candidate <= 1'b0;
                locked    <= 1'b0;
            end else if (!locked && match_found) begin
                if (candidate && match_rotation == candidate_rotation && frame_phase == candidate_phase) begin
                    locked   <= 1'b1;
                    rotation <= match_rotation;
                    arrival  <= frame_phase;
                end else begin
                    candidate          <= 1'b1;
                    candidate_rotation <= match_rotation;
                    candidate_phase    <= frame_phase;
                end
            end
        end
    end

    // ROTATION AND WORD DELAY
    logic [15:0] rotated;
    logic [2:0][15:0] line;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rotated <= '0;
            line    <= '0;
        end else begin
            rotated <= pair[{1'b0, rotation} +: 16];
            line    <= {line[1:0], rotated};
        end
    end

    assign aligned = delay == 2'd0 ? rotated : line[delay - 2'd1];

endmodule

`default_nettype wire
