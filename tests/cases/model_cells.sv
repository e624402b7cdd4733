`timescale 1ns/1ps
// Weak cells in the model: a slow 0 cell under test_ref 10, and a write 1 with little margin under test_wa.
module model_cells;
    logic clk = 1'b0, ce = 1'b0, we = 1'b0, ref0 = 1'b0, ref1 = 1'b0, wa = 1'b0;
    logic [3:0] a = 4'd0;
    logic [15:0] d = 16'h0000;
    logic [15:0] dout;

    sram16x16 #(
`include "sram16x16_params.svh"
    ) dut (
        .clk(clk), .ce(ce), .we(we), .a(a), .d(d),
        .test_ref0(ref0), .test_ref1(ref1), .test_wa(wa), .dout(dout)
    );

    task automatic access(input logic write, input logic [3:0] address, input logic [15:0] data,
                          input logic [1:0] code, input logic assist);
        ce = 1'b1; we = write; a = address; d = data; {ref1, ref0} = code; wa = assist;
        #10 clk = 1'b1;
        #10 clk = 1'b0;
    endtask

    initial begin
        // bit 5 of word 3 reads at 0.65 of a nominal cell's current
        dut.read_fraction[16 * 3 + 5] = 0.65;
        // bit 2 of word 7 has 30 mV of write-1 margin
        dut.write1_margin_mv[16 * 7 + 2] = 30.0;
        access(1'b1, 4'd3, 16'h0000, 2'b00, 1'b0);
        access(1'b0, 4'd3, 16'h0000, 2'b00, 1'b0);
        $display("normal = %0d", dout);
        access(1'b0, 4'd3, 16'h0000, 2'b10, 1'b0);
        $display("ref10 = %0d", dout);
        access(1'b1, 4'd7, 16'h0000, 2'b00, 1'b0);
        access(1'b1, 4'd7, 16'hffff, 2'b00, 1'b1);
        access(1'b0, 4'd7, 16'h0000, 2'b00, 1'b0);
        $display("assisted = %0d", dout);
        access(1'b1, 4'd7, 16'hffff, 2'b00, 1'b0);
        access(1'b0, 4'd7, 16'h0000, 2'b00, 1'b0);
        $display("plain = %0d", dout);
        $finish;
    end
endmodule
