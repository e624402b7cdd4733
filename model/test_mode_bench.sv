`timescale 1ns/1ps
// Weak cells read under each test_ref code. Words 0 to 7 hold 0 and their 128
// cells get read currents from 0.2 to 0.99 of nominal, words 8 to 15 hold 1 and
// their cells leak from 0 to 0.635 of a nominal cell's current.
module test_mode_bench;
    logic clk = 1'b0, ce = 1'b0, ref0 = 1'b0, ref1 = 1'b0;
    logic [3:0] a = 4'd0;
    logic [15:0] dout;

    sram16x16 #(
`include "sram16x16_params.svh"
    ) dut (
        .clk(clk), .ce(ce), .we(1'b0), .a(a), .d(16'h0000),
        .test_ref0(ref0), .test_ref1(ref1), .test_wa(1'b0), .dout(dout)
    );

    initial begin
        for (int index = 0; index < 128; index++) begin
            dut.read_fraction[index] = 0.2 + 0.00625 * index;
            dut.leak_ua[128 + index] = dut.I_CELL_UA * 0.005 * index;
        end
        for (int row = 0; row < 8; row++) dut.word[row] = 16'h0000;
        for (int row = 8; row < 16; row++) dut.word[row] = 16'hffff;
        for (int code = 0; code < 4; code++) begin
            for (int row = 0; row < 16; row++) begin
                {ref1, ref0} = code[1:0];
                ce = 1'b1;
                a = row[3:0];
                #10 clk = 1'b1;
                #10 clk = 1'b0;
                $display("dout_%0d%0d_%0d = %0d", code / 2, code % 2, row, dout);
            end
        end
        $finish;
    end
endmodule
