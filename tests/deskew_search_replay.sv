`timescale 1ps/1ps

// Runs viepp_deskew_search against a fixed table of checker errors per code and prints its result.
module deskew_search_replay;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       clear = 1'b0;
    logic       start = 1'b0;
    logic       slot_done = 1'b0;
    logic [7:0] errors = '0;
    logic [6:0] code, left_edge, right_edge;
    logic       busy, no_window;

    viepp_deskew_search dut (.*);

    always #500 clk = !clk;

    integer file, fields, index, value, slots;
    integer table_errors [0:127];
    string  path;

    initial begin
        if (!$value$plusargs("errors=%s", path)) $fatal(1, "no +errors file");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open %s", path);
        for (index = 0; index < 128; index++) begin
            fields = $fscanf(file, "%d", value);
            if (fields != 1) $fatal(1, "short error table in %s", path);
            table_errors[index] = value;
        end

        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;

        // One slot a cycle, each counting the errors of the code in hand
        slots = 0;
        while (busy && slots < 200) begin
            errors    = table_errors[code][7:0];
            slot_done = 1'b1;
            @(negedge clk) slot_done = 1'b0;
            slots++;
        end
        $display("result %0d %0d %0d %0d %0d", no_window, left_edge, right_edge, code, busy);
        $finish;
    end

endmodule
