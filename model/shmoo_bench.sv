`timescale 1ns/1ps
// Pass or fail of the model at each clock period: two writes, then four reads
// whose data alternate, each checked just before the next rising edge.
module shmoo_bench;
    logic clk = 1'b0, ce = 1'b0, we = 1'b0;
    logic [3:0] a = 4'd0;
    logic [15:0] d = 16'h0000;
    logic [15:0] dout;
    real period;
    integer wrong;

    sram16x16 #(
`include "sram16x16_params.svh"
    ) dut (
        .clk(clk), .ce(ce), .we(we), .a(a), .d(d),
        .test_ref0(1'b0), .test_ref1(1'b0), .test_wa(1'b0), .dout(dout)
    );

    logic check;
    logic [15:0] expected;

    // One access a cycle. Inputs are launched LAUNCH_NS after the rising edge,
    // as from a register on the same clock, so they meet setup at every period
    // swept. The word of the last read is checked just before the next edge.
    localparam real LAUNCH_NS = 0.5;

    task automatic access(input logic enable, input logic write, input logic [3:0] address,
                          input logic [15:0] data, input logic [15:0] word);
        ce = enable; we = write; a = address; d = data;
        #(period / 2.0 - LAUNCH_NS) clk = 1'b0;
        #(period / 2.0 - 0.001);
        if (check && dout !== expected) wrong = wrong + 1;
        #0.001 clk = 1'b1;
        check = enable && !write;
        expected = word;
        #(LAUNCH_NS);
    endtask

    initial begin
        check = 1'b0;
        expected = 16'h0000;
        for (int step = 0; step <= 32; step++) begin
            period = 4.0 + 0.5 * step;
            wrong = 0;
            access(1'b1, 1'b1, 4'd3, 16'h0f0f, 16'h0000);
            access(1'b1, 1'b1, 4'd12, 16'hf0f0, 16'h0000);
            access(1'b1, 1'b0, 4'd3, 16'h0000, 16'h0f0f);
            access(1'b1, 1'b0, 4'd12, 16'h0000, 16'hf0f0);
            access(1'b1, 1'b0, 4'd3, 16'h0000, 16'h0f0f);
            access(1'b1, 1'b0, 4'd12, 16'h0000, 16'hf0f0);
            access(1'b0, 1'b0, 4'd0, 16'h0000, 16'h0000);
            $display("wrong_%0d = %0d", $rtoi(period * 1000.0 + 0.5), wrong);
            // idle cycles at 50 MHz between periods, so nothing carries over
            period = 20.0;
            access(1'b0, 1'b0, 4'd0, 16'h0000, 16'h0000);
            access(1'b0, 1'b0, 4'd0, 16'h0000, 16'h0000);
        end
        $finish;
    end
endmodule
