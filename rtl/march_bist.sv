// March C- self-test for the sram16x16 macro. A rising start takes the macro's pins from the
// functional port and issues {up w0; up r0 w1; up r1 w0; down r0 w1; down r1 w0; up r0} over the
// sixteen words, one operation a clock, with words of all zeros and all ones. Each read is
// compared at the next rising edge, once dout has settled. done rises 161 clocks after the edge
// that samples start, with pass or fail, the word and element of the first miscompare and the
// mask of every bit that miscompared. While the engine is idle its registers' clock is gated off,
// and only the gate's latch watches start.
// rst_n is an asynchronous active-low reset and must be released synchronously to clk.

module march_bist (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,

    // functional port
    input  logic        func_ce,
    input  logic        func_we,
    input  logic [3:0]  func_a,
    input  logic [15:0] func_d,

    // macro pins
    output logic        mem_ce,
    output logic        mem_we,
    output logic [3:0]  mem_a,
    output logic [15:0] mem_d,
    input  logic [15:0] mem_dout,

    // status
    output logic        busy,
    output logic        done,
    output logic        pass,
    output logic        fail,
    output logic [3:0]  fail_addr,
    output logic [2:0]  fail_element,
    output logic [15:0] fail_bits
);

    localparam logic [2:0] LAST_ELEMENT = 3'd5;

    function automatic logic descending(input logic [2:0] element);
        return element == 3'd3 || element == 3'd4;
    endfunction

    // sequence state
    logic       start_seen;
    logic       active;
    logic [2:0] element;
    logic [3:0] addr;
    logic       second;

    // read in flight, compared at the next edge
    logic       check;
    logic       check_one;
    logic [3:0] check_addr;
    logic [2:0] check_element;

    // current operation
    logic        launch;
    logic        op_read;
    logic        op_one;
    logic        last_op;
    logic        last_addr;
    logic [2:0]  next_element;
    logic [15:0] mismatch;

    // clock gate
    logic        clock_enable;
    logic        gated_clk;

    // start_seen resets low, so a start held high through reset runs the test once after it
    assign launch       = start && !start_seen && !busy;
    assign op_read      = element != 3'd0 && !second;
    assign op_one       = op_read ? !element[0] : element[0];
    assign last_op      = (element == 3'd0 || element == LAST_ELEMENT) ? 1'b1 : second;
    assign last_addr    = descending(element) ? addr == 4'd0 : addr == 4'd15;
    assign next_element = element + 3'd1;
    assign mismatch     = check ? mem_dout ^ {16{check_one}} : 16'h0000;

    // While idle every register holds, so a clock edge is needed only where start_seen would
    // change, which includes the launch. busy covers the last read's compare, one cycle after
    // active falls.
    assign clock_enable = busy || start != start_seen;

    clock_gate gate (.clk, .enable(clock_enable), .gated_clk);

    // sequencer
    always_ff @(posedge gated_clk or negedge rst_n) begin
        if (!rst_n) begin
            start_seen <= 1'b0;
            busy       <= 1'b0;
            active     <= 1'b0;
            done       <= 1'b0;
            element    <= 3'd0;
            addr       <= 4'd0;
            second     <= 1'b0;
        end else begin
            start_seen <= start;

            if (launch) begin
                busy    <= 1'b1;
                active  <= 1'b1;
                done    <= 1'b0;
                element <= 3'd0;
                addr    <= 4'd0;
                second  <= 1'b0;
            end else if (active) begin
                if (!last_op) begin
                    second <= 1'b1;
                end else begin
                    second <= 1'b0;
                    if (!last_addr) begin
                        addr <= descending(element) ? addr - 4'd1 : addr + 4'd1;
                    end else if (element == LAST_ELEMENT) begin
                        active <= 1'b0;
                    end else begin
                        element <= next_element;
                        addr    <= {4{descending(next_element)}};
                    end
                end
            end else if (busy) begin
                // one cycle more for the last read's compare
                busy <= 1'b0;
                done <= 1'b1;
            end
        end
    end

    // compare and first failure
    always_ff @(posedge gated_clk or negedge rst_n) begin
        if (!rst_n) begin
            check         <= 1'b0;
            check_one     <= 1'b0;
            check_addr    <= 4'd0;
            check_element <= 3'd0;
            fail          <= 1'b0;
            fail_addr     <= 4'd0;
            fail_element  <= 3'd0;
            fail_bits     <= 16'h0000;
        end else begin
            check         <= active && op_read;
            check_one     <= op_one;
            check_addr    <= addr;
            check_element <= element;

            if (launch) begin
                fail         <= 1'b0;
                fail_addr    <= 4'd0;
                fail_element <= 3'd0;
                fail_bits    <= 16'h0000;
            // Case inequality, so that a read of unknown bits fails in
            // simulation too; synthesis treats it as !=.
            end else if (mismatch !== 16'h0000) begin
                fail      <= 1'b1;
                fail_bits <= fail_bits | mismatch;
                if (!fail) begin
                    fail_addr    <= check_addr;
                    fail_element <= check_element;
                end
            end
        end
    end

    assign pass = done && !fail;

    // Port multiplexer. The conditional operator, unlike an if, carries an unknown busy
    // through to the pins in simulation, which the reset test relies on.
    assign mem_ce = busy ? active : func_ce;
    assign mem_we = busy ? !op_read : func_we;
    assign mem_a  = busy ? addr : func_a;
    assign mem_d  = busy ? {16{op_one}} : func_d;

endmodule
