`timescale 1ps/1ps

// Replays vote counts into viepp_offset_cal and prints both trims after every slot.
module offset_cal_replay;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       clear = 1'b0;
    logic       start = 1'b0;
    logic       slot_done = 1'b0;
    logic [7:0] ones_even = '0;
    logic [7:0] ones_odd = '0;
    logic [4:0] trim_even, trim_odd;
    logic       busy, out_of_range_even, out_of_range_odd;

    viepp_offset_cal dut (.*);

    always #500 clk = !clk;

    integer file, sequences, slots, even, odd, sequence_index, slot_index, fields;
    string  path;

    initial begin
        if (!$value$plusargs("votes=%s", path)) $fatal(1, "no +votes file");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open %s", path);
        fields = $fscanf(file, "%d %d", sequences, slots);
        if (fields != 2) $fatal(1, "no header in %s", path);

        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        for (sequence_index = 0; sequence_index < sequences; sequence_index++) begin
            @(negedge clk) start = 1'b1;
            @(negedge clk) start = 1'b0;
            for (slot_index = 0; slot_index < slots; slot_index++) begin
                fields = $fscanf(file, "%d %d", even, odd);
                if (fields != 2) $fatal(1, "short vote list in %s", path);
                ones_even = even[7:0];
                ones_odd  = odd[7:0];
                slot_done = 1'b1;
                @(negedge clk) slot_done = 1'b0;
                $display("slot %0d %0d %0d %0d %0d %0d %0d", sequence_index, slot_index,
                         trim_even, trim_odd, busy, out_of_range_even, out_of_range_odd);
            end
        end
        $finish;
    end

endmodule
