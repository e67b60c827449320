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

    integer file, first_file, index, slots;
    integer table_errors [0:127];
    integer first_errors [0:127];                       // the first count of each code
    logic   visited [0:127];
    string  path, first_path;

    function automatic integer open_table(input string name);
        integer handle;
        handle = $fopen(name, "r");
        if (handle == 0) $fatal(1, "cannot open %s", name);
        return handle;
    endfunction

    function automatic integer next_count(input integer handle, input string name);
        integer fields, value;
        fields = $fscanf(handle, "%d", value);
        if (fields != 1) $fatal(1, "short error table in %s", name);
        return value;
    endfunction

    // +first, when given, holds each code's first count, as from a noise hit
    initial begin
        if (!$value$plusargs("errors=%s", path)) $fatal(1, "no +errors file");
        if (!$value$plusargs("first=%s", first_path)) first_path = path;
        file       = open_table(path);
        first_file = open_table(first_path);
        for (index = 0; index < 128; index++) begin
            table_errors[index] = next_count(file, path);
            first_errors[index] = next_count(first_file, first_path);
            visited[index]      = 1'b0;
        end

        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;

        // One slot a cycle, each counting the errors of the code in hand
        slots = 0;
        while (busy && slots < 200) begin
            errors        = visited[code] ? table_errors[code][7:0] : first_errors[code][7:0];
            visited[code] = 1'b1;
            slot_done = 1'b1;
            @(negedge clk) slot_done = 1'b0;
            slots++;
        end
        $display("result %0d %0d %0d %0d %0d", no_window, left_edge, right_edge, code, busy);
        $finish;
    end

endmodule
