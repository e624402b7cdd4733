// March C- engine reset: every output bit checked for x or z from reset through a whole run
`timescale 1ns/1ps

module bist_reset;

    localparam real PERIOD_NS = 20.0;
    localparam int RUN_LIMIT = 400;
    localparam int STATUS_BITS = 27;
    localparam int OUTPUT_BITS = STATUS_BITS + 22;

    logic clk = 1'b0;
    logic rst_n = 1'bx;
    logic start = 1'bx;
    logic func_ce = 1'bx, func_we = 1'bx;
    logic [3:0] func_a = 'x;
    logic [15:0] func_d = 'x;
    logic [15:0] mem_dout = 'x;

    logic mem_ce, mem_we;
    logic [3:0] mem_a;
    logic [15:0] mem_d;
    logic busy, done, pass, fail;
    logic [3:0] fail_addr;
    logic [2:0] fail_element;
    logic [15:0] fail_bits;

    logic [OUTPUT_BITS-1:0] outputs;
    logic [OUTPUT_BITS-1:0] seen = '0;
    string names [OUTPUT_BITS];
    int checks = 0;
    int name_index = OUTPUT_BITS - 1;
    int waited = 0;
    int seed = 20261225;

    always #(PERIOD_NS / 2) clk = !clk;

    march_bist engine (
        .clk, .rst_n, .start,
        .func_ce, .func_we, .func_a, .func_d,
        .mem_ce, .mem_we, .mem_a, .mem_d, .mem_dout,
        .busy, .done, .pass, .fail, .fail_addr, .fail_element, .fail_bits
    );

    // status bits first, then the macro pins that follow the functional port when idle
    assign outputs = {busy, done, pass, fail, fail_addr, fail_element, fail_bits,
                      mem_ce, mem_we, mem_a, mem_d};

    task automatic name_bits(input string name, input int width);
        for (int i = width - 1; i >= 0; i--) begin
            if (width == 1) names[name_index] = name;
            else names[name_index] = $sformatf("%s[%0d]", name, i);
            name_index--;
        end
    endtask

    // While the functional port is still unknown, only the status bits are checked,
    // because the idle multiplexer passes the port's x to the macro pins by design.
    task automatic check(input bit with_port);
        int last = with_port ? 0 : OUTPUT_BITS - STATUS_BITS;
        checks++;
        for (int i = OUTPUT_BITS - 1; i >= last; i--) begin
            if ((outputs[i] === 1'bx || outputs[i] === 1'bz) && !seen[i]) begin
                seen[i] = 1'b1;
                $display("unknown %s", names[i]);
            end
        end
    endtask

    task automatic random_inputs();
        func_ce  = $random(seed);
        func_we  = $random(seed);
        func_a   = $random(seed);
        func_d   = $random(seed);
        mem_dout = $random(seed);
    endtask

    task automatic cycles(input int count, input bit with_port);
        repeat (count) begin
            @(posedge clk) #5 check(with_port);
            @(negedge clk) random_inputs();
        end
    endtask

    initial begin
        name_bits("busy", 1);
        name_bits("done", 1);
        name_bits("pass", 1);
        name_bits("fail", 1);
        name_bits("fail_addr", 4);
        name_bits("fail_element", 3);
        name_bits("fail_bits", 16);
        name_bits("mem_ce", 1);
        name_bits("mem_we", 1);
        name_bits("mem_a", 4);
        name_bits("mem_d", 16);

        // reset asserted with every other input unknown
        repeat (2) @(posedge clk);
        @(negedge clk) rst_n = 1'b0;
        #1 check(0);
        repeat (3) begin
            @(posedge clk) #5 check(0);
        end

        // inputs random, still in reset
        @(negedge clk) begin
            start = $random(seed);
            random_inputs();
        end
        cycles(3, 1);

        // released and idle
        @(negedge clk) begin
            rst_n = 1'b1;
            start = 1'b0;
        end
        cycles(8, 1);

        // a whole run on random read data, and some idle cycles after it
        @(negedge clk) start = 1'b1;
        while (done !== 1'b1 && waited < RUN_LIMIT) begin
            cycles(1, 1);
            waited++;
        end
        // A run that never ends with every output known can't be judged here.
        if (done !== 1'b1) begin
            $display("the run did not end within %0d cycles", RUN_LIMIT);
            if (seen == '0) $fatal(1, "no unknown output explains the unfinished run");
        end
        @(negedge clk) start = 1'b0;
        cycles(10, 1);

        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", $countones(seen));
        $finish;
    end

endmodule
