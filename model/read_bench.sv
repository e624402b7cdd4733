`timescale 1ns/1ps
// The column_read schedule on the model: idle, read 12, read 3, read 12 at 50 MHz.
module read_bench;
    localparam real PERIOD_NS = 20.0;
    localparam real FIRST_EDGE_NS = 20.0;

    logic clk = 1'b0, ce = 1'b0, we = 1'b0;
    logic [3:0] a = 4'd0;
    logic [15:0] d = 16'h0000;
    logic [15:0] dout;
    real edge_at [0:3];
    real fell_at, rose_at;

    sram16x16 #(
`include "sram16x16_params.svh"
    ) dut (
        .clk(clk), .ce(ce), .we(we), .a(a), .d(d),
        .test_ref0(1'b0), .test_ref1(1'b0), .test_wa(1'b0), .dout(dout)
    );

    // inputs change in the low phase, as in the transistor deck
    task automatic cycle(input logic enable, input logic [3:0] address, input int index);
        #(FIRST_EDGE_NS + index * PERIOD_NS - PERIOD_NS / 2.0 - $realtime);
        ce = enable;
        a = address;
        #(PERIOD_NS / 2.0);
        clk = 1'b1;
        edge_at[index] = $realtime;
        #(PERIOD_NS / 2.0);
        clk = 1'b0;
    endtask

    initial begin
        fell_at = -1.0;
        rose_at = -1.0;
        dut.word[12] = 16'hffff;
        dut.word[3] = 16'h0000;
        cycle(1'b0, 4'd0, 0);
        cycle(1'b1, 4'd12, 1);
        cycle(1'b1, 4'd3, 2);
        cycle(1'b1, 4'd12, 3);
        #(PERIOD_NS);
        if (fell_at < 0.0 || rose_at < 0.0) $display("error: dout[0] did not follow the reads");
        $display("access0_ns = %.4f", fell_at - edge_at[2]);
        $display("access1_ns = %.4f", rose_at - edge_at[3]);
        $finish;
    end

    always @(negedge dout[0]) if ($realtime > edge_at[2] && fell_at < 0.0) fell_at = $realtime;
    always @(posedge dout[0]) if (fell_at > 0.0 && $realtime > edge_at[3] && rose_at < 0.0) rose_at = $realtime;
endmodule
