`timescale 1ps/1ps
`default_nettype none

// Register block of the receiving die.
module viepp_rx_regs
    import viepp_pkg::*;
#(
    parameter int         LANES      = 17,
    parameter logic [4:0] STEP_LONG  = 5'd0,             // two's complement
    parameter logic [4:0] STEP_SHORT = 5'd0
) (
    input  logic                   clk,
    input  logic                   rst_n,
    input  logic [7:0]             reg_addr,
    input  logic [31:0]            reg_wdata,
    input  logic                   reg_write,
    input  logic                   reg_read,
    output logic [31:0]            reg_rdata,

    output logic                   route,
    output logic                   restart,
    output logic [4:0]             reference_step,  // of the route in use

    input  logic [3:0]             state,
    input  logic                   link_up,
    input  logic                   slice_failed,
    input  logic                   cal_done,
    input  logic                   deskew_done,
    input  logic                   vscan_done,
    input  logic                   sideband_failed,
    input  logic [3:0]             failed_state,
    input  logic [15:0]            training_cycles,
    input  logic                   repair_valid,
    input  logic [3:0]             repair_index,
    input  logic [LANES-1:0]       failed_lanes,
    input  logic [LANES-1:0]       out_of_range,
    input  logic [LANES-1:0]       no_window,
    input  logic [LANES-1:0]       no_crossing,
    input  logic [LANES-1:0]       at_trained_phase,
    input  logic [LANES-1:0]       slips,
    input  logic [LANES-1:0][4:0]  trim_even,
    input  logic [LANES-1:0][4:0]  trim_odd,
    input  logic [LANES-1:0][6:0]  deskew,
    input  logic [LANES-1:0][4:0]  reference_trim,
    input  logic [LANES-1:0][6:0]  left_edge,
    input  logic [LANES-1:0][6:0]  right_edge,
    input  logic [LANES-1:0][3:0]  rotation,
    input  logic [LANES-1:0][1:0]  delay,
    input  logic [LANES-1:0][15:0] total_errors
);

    // ADDRESS MAP
    localparam logic [7:0] ADDRESS_CONTROL     = 8'h00;
    localparam logic [7:0] ADDRESS_STATUS      = 8'h01;
    localparam logic [7:0] ADDRESS_REPAIR      = 8'h02;
    localparam logic [7:0] ADDRESS_FAILED      = 8'h03;
    localparam logic [7:0] ADDRESS_TRIM_RANGE  = 8'h04;
    localparam logic [7:0] ADDRESS_NO_WINDOW   = 8'h05;
    localparam logic [7:0] ADDRESS_NO_CROSSING = 8'h06;
    localparam logic [7:0] ADDRESS_SLIPS       = 8'h07;
    localparam logic [7:0] ADDRESS_SPAN_SCAN   = 8'h08;
    localparam logic [7:0] ADDRESS_REF_STEP    = 8'h09;
    localparam logic [7:0] BASE_CODES          = 8'h10;
    localparam logic [7:0] BASE_WINDOW         = 8'h30;
    localparam logic [7:0] BASE_ERRORS         = 8'h50;

    // CONTROL
    // Every write of the control register restarts training, also while the link is up.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            route   <= ROUTE_LONG;
            restart <= 1'b0;
        end else begin
            restart <= 1'b0;
            if (reg_write && reg_addr == ADDRESS_CONTROL) begin
                route   <= reg_wdata[0];
                restart <= 1'b1;
            end
        end
    end

    // REFERENCE STEP
    // A write takes effect at the next vertical scan and does not restart training.
    logic [4:0] step_long, step_short;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step_long  <= STEP_LONG;
            step_short <= STEP_SHORT;
        end else if (reg_write && reg_addr == ADDRESS_REF_STEP) begin
            step_long  <= reg_wdata[4:0];
            step_short <= reg_wdata[12:8];
        end
    end

    assign reference_step = route == ROUTE_SHORT ? step_short : step_long;

    logic unused_write_bits;

    assign unused_write_bits = |{reg_wdata[31:13], reg_wdata[7:5]};

    // READ
    logic [7:0]  offset;
    logic [4:0]  lane;
    logic        lane_valid;
    logic [31:0] read_value;

    assign offset     = reg_addr - (reg_addr >= BASE_ERRORS ? BASE_ERRORS
                                       : reg_addr >= BASE_WINDOW ? BASE_WINDOW : BASE_CODES);
    assign lane       = offset[4:0];
    assign lane_valid = offset < 8'(LANES);

    always_comb begin
        read_value = '0;
        case (reg_addr)
            ADDRESS_CONTROL:     read_value = {31'd0, route};
            ADDRESS_STATUS:      read_value = {training_cycles, failed_state, 2'b00, sideband_failed,
                                               vscan_done, deskew_done, cal_done, slice_failed,
                                               link_up, state};
            ADDRESS_REPAIR:      read_value = {27'd0, repair_valid, repair_index};
            ADDRESS_FAILED:      read_value = 32'(failed_lanes);
            ADDRESS_TRIM_RANGE:  read_value = 32'(out_of_range);
            ADDRESS_NO_WINDOW:   read_value = 32'(no_window);
            ADDRESS_NO_CROSSING: read_value = 32'(no_crossing);
            ADDRESS_SLIPS:       read_value = 32'(slips);
            ADDRESS_SPAN_SCAN:   read_value = 32'(at_trained_phase);
            ADDRESS_REF_STEP:    read_value = {19'd0, step_short, 3'd0, step_long};
            default: begin
                if (lane_valid && reg_addr >= BASE_ERRORS)
                    read_value = {16'd0, total_errors[lane]};
                else if (lane_valid && reg_addr >= BASE_WINDOW)
                    read_value = {10'd0, delay[lane], rotation[lane], 1'b0, right_edge[lane],
                                  1'b0, left_edge[lane]};
                else if (lane_valid && reg_addr >= BASE_CODES)
                    read_value = {3'd0, reference_trim[lane], 1'b0, deskew[lane],
                                  3'd0, trim_odd[lane], 3'd0, trim_even[lane]};
            end
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)        reg_rdata <= '0;
        else if (reg_read) reg_rdata <= read_value;
    end

endmodule

`default_nettype wire
