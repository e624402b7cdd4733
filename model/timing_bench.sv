`timescale 1ns/1ps
// Power-up and setup and hold of the model: one input moved into or just out of its window
module timing_bench;
    localparam real PERIOD_NS = 20.0;
    // how far outside its window a clean case moves a pin
    localparam real NEAR_NS = 0.01;
    // dout is judged here after the edge, past the 8 ns read limit
    localparam real JUDGE_NS = 9.5;
    localparam int NONE = -1;

    // pin indices as in the model: d, a, ce, we, test_ref0, test_ref1, test_wa
    localparam int PIN_A = 16, PIN_CE = 20, PIN_WE = 21, PIN_REF0 = 22, PIN_WA = 24;

    logic clk = 1'b0;
    logic [24:0] drive = '0;
    logic [15:0] dout;
    real edge_at = 0.0;
    int checks = 0;
    int wrong = 0;
    int warned = 0;

    sram16x16 #(
`include "sram16x16_params.svh"
    ) dut (
        .clk(clk), .ce(drive[PIN_CE]), .we(drive[PIN_WE]), .a(drive[PIN_A +: 4]), .d(drive[15:0]),
        .test_ref0(drive[PIN_REF0]), .test_ref1(drive[PIN_REF0 + 1]), .test_wa(drive[PIN_WA]), .dout(dout)
    );

    // first rising edge at 10 ns
    always #(PERIOD_NS / 2) clk = !clk;

    function automatic real setup_of(input int pin);
        if (pin < PIN_A) return dut.T_SETUP_DATA_NS;
        if (pin < PIN_CE) return dut.T_SETUP_ADDRESS_NS;
        if (pin < PIN_REF0) return dut.T_SETUP_CONTROL_NS;
        return dut.T_SETUP_TEST_NS;
    endfunction

    function automatic real hold_of(input int pin);
        if (pin < PIN_A) return dut.T_HOLD_DATA_NS;
        if (pin < PIN_CE) return dut.T_HOLD_ADDRESS_NS;
        if (pin < PIN_REF0) return dut.T_HOLD_CONTROL_NS;
        return dut.T_HOLD_TEST_NS;
    endfunction

    // A group whose hold is zero at this corner has no window after the edge to move into.
    function automatic logic has_hold(input int pin);
        return hold_of(pin) > 2 * NEAR_NS;
    endfunction

    function automatic real after_hold(input int pin);
        return (hold_of(pin) > 0.0 ? hold_of(pin) : 0.0) + NEAR_NS;
    endfunction

    // One cycle with its inputs set mid low phase. A pin other than NONE is then
    // flipped at the edge plus offset. With a negative offset the flip comes before
    // the edge, so the model samples the flipped value.
    task automatic cycle(input logic enable, input logic write, input logic [3:0] address,
                         input logic [15:0] data, input int pin = NONE, input real offset = 0.0);
        @(negedge clk);
        drive[PIN_CE] = enable;
        drive[PIN_WE] = write;
        drive[PIN_A +: 4] = address;
        drive[15:0] = data;
        if (pin != NONE && offset < 0.0) begin
            #(PERIOD_NS / 2 + offset) drive[pin] = !drive[pin];
        end
        @(posedge clk) edge_at = $realtime;
        if (pin != NONE && offset >= 0.0) #(offset) drive[pin] = !drive[pin];
    endtask

    task automatic write(input logic [3:0] address, input logic [15:0] data, input int pin = NONE,
                         input real offset = 0.0);
        cycle(1'b1, 1'b1, address, data, pin, offset);
    endtask

    task automatic check(input string name, input logic [15:0] got, input logic [15:0] expected);
        checks++;
        if (got !== expected) begin
            wrong++;
            $display("wrong %s: %b, expected %b", name, got, expected);
        end
    endtask

    // dout of a read, judged JUDGE_NS after its edge
    task automatic read(input string name, input logic [3:0] address, input logic [15:0] expected,
                        input int pin = NONE, input real offset = 0.0);
        cycle(1'b1, 1'b0, address, 16'h0000, pin, offset);
        #(edge_at + JUDGE_NS - $realtime);
        check(name, dout, expected);
    endtask

    // a case warns exactly when it moved a pin into its window
    task automatic warnings(input string name, input bit expected);
        #(NEAR_NS);
        checks++;
        if ((dut.violations != warned) != expected) begin
            wrong++;
            $display("wrong %s: %0d warnings, expected %s", name, dut.violations - warned, expected ? "some" : "none");
        end
        warned = dut.violations;
    endtask

    function automatic logic [15:0] unknown_bit(input logic [15:0] value, input int index);
        unknown_bit = value;
        unknown_bit[index] = 1'bx;
    endfunction

    initial begin
        // power-up
        read("unwritten", 4'd6, 16'hxxxx);
        warnings("unwritten", 0);

        // pins moved just outside their windows
        write(4'd0, 16'h1234);
        write(4'd0, 16'ha5a5, PIN_A, -(setup_of(PIN_A) + NEAR_NS));
        read("address_before_setup", 4'd1, 16'ha5a5);
        read("address_before_setup_other", 4'd0, 16'h1234);
        write(4'd2, 16'h0f0f, 4, -(setup_of(4) + NEAR_NS));
        read("data_before_setup", 4'd2, 16'h0f1f);
        write(4'd2, 16'h0f0f, 4, after_hold(4));
        read("data_after_hold", 4'd2, 16'h0f0f);
        write(4'd3, 16'h3c3c, PIN_A + 1, after_hold(PIN_A + 1));
        read("address_after_hold", 4'd3, 16'h3c3c);
        read("address_after_hold_other", 4'd1, 16'ha5a5);
        read("read_after_hold", 4'd3, 16'h3c3c, PIN_A + 2, after_hold(PIN_A + 2));
        warnings("outside", 0);

        // a data bit inside its hold window, then its setup window
        if (has_hold(3)) begin
            write(4'd2, 16'hffff, 3, hold_of(3) / 2);
            warnings("data_hold_write", 1);
            read("data_hold", 4'd2, unknown_bit(16'hffff, 3));
        end else $display("data_hold: no hold window at this corner");
        write(4'd2, 16'h0000, 9, -setup_of(9) / 2);
        warnings("data_setup_write", 1);
        read("data_setup", 4'd2, unknown_bit(16'h0000, 9));

        // an address bit inside its setup window: words 9 (the old address) and 8 lost, 10 kept
        write(4'd8, 16'h1111);
        write(4'd9, 16'h2222);
        write(4'd10, 16'h3333);
        write(4'd9, 16'hbeef, PIN_A, -setup_of(PIN_A) / 2);
        warnings("address_setup_write", 1);
        read("address_setup_new", 4'd8, 16'hxxxx);
        read("address_setup_old", 4'd9, 16'hxxxx);
        read("address_setup_other", 4'd10, 16'h3333);

        // an address bit inside its hold window: words 12 and 14 lost, 13 kept
        write(4'd12, 16'h4444);
        write(4'd13, 16'h6666);
        write(4'd14, 16'h5555);
        if (has_hold(PIN_A + 1)) begin
            write(4'd12, 16'hcafe, PIN_A + 1, hold_of(PIN_A + 1) / 2);
            warnings("address_hold_write", 1);
            read("address_hold_written", 4'd12, 16'hxxxx);
            read("address_hold_other_row", 4'd14, 16'hxxxx);
            read("address_hold_kept", 4'd13, 16'h6666);
        end else $display("address_hold: no hold window at this corner");

        // reads: address, test_ref and we late, each followed by a clean read
        read("read_address_setup", 4'd10, 16'hxxxx, PIN_A + 3, -setup_of(PIN_A + 3) / 2);
        warnings("read_address_setup", 1);
        read("read_after_address_setup", 4'd10, 16'h3333);
        read("read_test_ref_hold", 4'd10, 16'hxxxx, PIN_REF0, hold_of(PIN_REF0) / 2);
        warnings("read_test_ref_hold", 1);
        drive[PIN_REF0] = 1'b0;
        read("read_after_test_ref_hold", 4'd10, 16'h3333);
        warnings("read_after_test_ref_hold", 0);
        if (has_hold(PIN_WE)) begin
            read("read_we_hold", 4'd13, 16'hxxxx, PIN_WE, hold_of(PIN_WE) / 2);
            warnings("read_we_hold", 1);
            read("read_we_hold_word", 4'd13, 16'hxxxx);
        end else $display("read_we_hold: no hold window at this corner");

        // ce rising inside its setup window over a write, and test_wa inside its hold window
        write(4'd7, 16'h0f0f);
        cycle(1'b0, 1'b1, 4'd7, 16'h9999, PIN_CE, -setup_of(PIN_CE) / 2);
        warnings("ce_setup_write", 1);
        read("ce_setup", 4'd7, 16'hxxxx);
        write(4'd5, 16'h5a5a, PIN_WA, hold_of(PIN_WA) / 2);
        warnings("test_wa_hold_write", 1);
        drive[PIN_WA] = 1'b0;
        read("test_wa_hold", 4'd5, 16'hxxxx);

        // d moving while a read is sampled does nothing
        read("read_data_moved", 4'd10, 16'h3333, 6, 0.0);
        warnings("read_data_moved", 0);

        $display("checks = %0d", checks);
        $display("wrong = %0d", wrong);
        $finish;
    end
endmodule
