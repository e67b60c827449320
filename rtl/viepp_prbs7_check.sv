`timescale 1ps/1ps
`default_nettype none

// Self-synchronising PRBS7 checker: each bit is predicted from the seven received before it.
module viepp_prbs7_check (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:0] word,
    input  logic        word_valid,
    output logic [15:0] error,
    output logic [15:0] received,
    output logic        checked
);

    logic [6:0]  history;
    logic [16:0] stream;                               // seven old bits, then the word
    logic [15:0] predicted;

    assign stream = {word[9:0], history[0], history[1], history[2], history[3],
                     history[4], history[5], history[6]};

    // x[n] = x[n-7] ^ x[n-6] for every bit of the word at once
    assign predicted = stream[15:0] ^ stream[16:1];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            history  <= '0;
            error    <= '0;
            received <= '0;
            checked  <= 1'b0;
        end else begin
            checked <= word_valid;
            if (word_valid) begin
                history  <= {word[9], word[10], word[11], word[12], word[13], word[14], word[15]};
                error    <= word ^ predicted;
                received <= word;
            end
        end
    end

endmodule

`default_nettype wire
