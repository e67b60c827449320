`timescale 1ps/1ps

// Runs viepp_vertical_scan against tables of errors and ones per phase and reference code, and prints its result.
module vertical_scan_replay;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       clear = 1'b0;
    logic       start = 1'b0;
    logic       window_clear = 1'b0;
    logic       slot_done = 1'b0;
    logic [6:0] left_edge = '0;
    logic [6:0] right_edge = 7'd127;
    logic [7:0] errors = '0;
    logic [7:0] ones_even = '0;
    logic [7:0] ones_odd = '0;
    logic [4:0] step_down = '0;
    logic [6:0] phase_code;
    logic       phase_active, busy, at_trained_phase, no_crossing;
    logic [4:0] reference_trim;

    viepp_vertical_scan #(.DECISIONS(256), .MIN_ERRORS(32)) dut (.*);

    always #500 clk = !clk;

    // errors at reference code 16 by phase, then ones of both slicers by phase and code
    integer file, fields, index, code, value, slots, step_value, left_value, right_value;
    integer cycle = 0, slot_start = 0;
    logic [4:0] trim_seen = 5'd16;

    // the trim and the slots that the scan takes, for the settling waits
    always @(negedge clk) begin
        cycle <= cycle + 1;
        if (reference_trim != trim_seen) $display("change %0d %0d %0d", cycle, trim_seen, reference_trim);
        trim_seen <= reference_trim;
    end
    integer table_errors [0:127];
    integer table_ones [0:127][0:31];
    string  path;

    initial begin
        if (!$value$plusargs("table=%s", path)) $fatal(1, "no +table file");
        if (!$value$plusargs("left=%d", left_value)) $fatal(1, "no +left");
        if (!$value$plusargs("step=%d", step_value)) $fatal(1, "no +step");
        if (!$value$plusargs("right=%d", right_value)) right_value = 127;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open %s", path);
        for (index = 0; index < 128; index++) begin
            fields = $fscanf(file, "%d", value);
            if (fields != 1) $fatal(1, "short error table in %s", path);
            table_errors[index] = value;
        end
        for (index = 0; index < 128; index++) begin
            for (code = 0; code < 32; code++) begin
                fields = $fscanf(file, "%d", value);
                if (fields != 1) $fatal(1, "short ones table in %s", path);
                table_ones[index][code] = value;
            end
        end
        left_edge  = 7'(left_value);
        right_edge = 7'(right_value);
        step_down = 5'(step_value);

        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;

        // One slot every two cycles. Away from the crossing phases the trained phase stands in,
        // which is clean. The scan ignores the slots that begin before its reference has settled.
        slots = 0;
        while (busy && slots < 20000) begin
            window_clear = 1'b1;
            slot_start = cycle;
            @(negedge clk) window_clear = 1'b0;
            if (phase_active) begin
                errors    = 8'(table_errors[phase_code]);
                ones_even = 8'(table_ones[phase_code][reference_trim] / 2);
                ones_odd  = 8'(table_ones[phase_code][reference_trim] - table_ones[phase_code][reference_trim] / 2);
            end else begin
                errors    = '0;
                ones_even = 8'd64;
                ones_odd  = 8'd64;
            end
            slot_done = 1'b1;
            $strobe("slot %0d %0d", slot_start, dut.slot_counts);
            @(negedge clk) slot_done = 1'b0;
            slots++;
        end
        $display("result %0d %0d %0d %0d", reference_trim, no_crossing, at_trained_phase, busy);
        $finish;
    end

endmodule
