`timescale 1ns/1ps
// Unknown bits read from a word never written, and from one written 16'h5a5a.
module model_power_up;
    logic clk = 1'b0, ce = 1'b0, we = 1'b0;
    logic [3:0] a = 4'd0;
    logic [15:0] d = 16'h0000;
    logic [15:0] dout;
    int unknown;
    int written;

    sram16x16 #(
`include "sram16x16_params.svh"
    ) dut (
        .clk(clk), .ce(ce), .we(we), .a(a), .d(d),
        .test_ref0(1'b0), .test_ref1(1'b0), .test_wa(1'b0), .dout(dout)
    );

    task automatic access(input logic write, input logic [3:0] address, input logic [15:0] data);
        ce = 1'b1; we = write; a = address; d = data;
        #10 clk = 1'b1;
        #10 clk = 1'b0;
    endtask

    function automatic int count_unknown(input logic [15:0] value);
        count_unknown = 0;
        for (int b = 0; b < 16; b++) if ($isunknown(value[b])) count_unknown++;
    endfunction

    initial begin
        access(1'b0, 4'd9, 16'h0000);
        unknown = count_unknown(dout);
        access(1'b1, 4'd4, 16'h5a5a);
        access(1'b0, 4'd4, 16'h0000);
        written = count_unknown(dout);
        if (dout !== 16'h5a5a) written = 99;
        $display("unknown = %0d", unknown);
        $display("written = %0d", written);
        $finish;
    end
endmodule
