// March C- engine over the sram16x16 model, good and with planted cell faults
`timescale 1ns/1ps

// planted fault kinds
package bist_faults;
    localparam logic [3:0] NONE = 0, STUCK_0 = 1, STUCK_1 = 2, NO_RISE = 3, NO_FALL = 4;
    localparam logic [3:0] FLIP_ON_RISE = 5, FLIP_ON_FALL = 6;
    localparam logic [3:0] RISE_FORCES_0 = 7, RISE_FORCES_1 = 8, FALL_FORCES_0 = 9, FALL_FORCES_1 = 10;
endpackage

// One faulty bit between the macro's pins and the engine. The site keeps its own copy of the
// victim bit under the fault's rule and drives it onto dout whenever the victim's word is read,
// so the model itself stays good.
module fault_site
    import bist_faults::*;
#(
    parameter real ACCESS_NS = 6.0
) (
    input  logic        clk,
    input  logic        clear,
    input  logic [3:0]  kind,
    input  logic [3:0]  victim,
    input  logic [3:0]  aggressor,
    input  logic [3:0]  bit_index,
    input  logic        ce,
    input  logic        we,
    input  logic [3:0]  a,
    input  logic [15:0] d,
    input  logic [15:0] cell_dout,
    output logic [15:0] dout
);

    logic victim_bit = 1'b0;
    logic aggressor_bit = 1'b0;
    logic read_hit = 1'b0;
    logic read_bit = 1'b0;
    logic written, rise, fall, coupling, stored;

    assign written  = d[bit_index];
    assign rise     = !aggressor_bit && written;
    assign fall     = aggressor_bit && !written;
    assign coupling = kind >= FLIP_ON_RISE;
    assign stored   = kind == STUCK_0 ? 1'b0 : kind == STUCK_1 ? 1'b1 : victim_bit;

    always @(posedge clk) begin
        if (clear) begin
            victim_bit    <= 1'b0;
            aggressor_bit <= 1'b0;
        end else if (ce && we) begin
            if (a == victim) begin
                case (kind)
                    NO_RISE: victim_bit <= victim_bit && written;
                    NO_FALL: victim_bit <= victim_bit || written;
                    default: victim_bit <= written;
                endcase
            end else if (coupling && a == aggressor) begin
                aggressor_bit <= written;
                case (kind)
                    FLIP_ON_RISE:  if (rise) victim_bit <= !victim_bit;
                    FLIP_ON_FALL:  if (fall) victim_bit <= !victim_bit;
                    RISE_FORCES_0: if (rise) victim_bit <= 1'b0;
                    RISE_FORCES_1: if (rise) victim_bit <= 1'b1;
                    FALL_FORCES_0: if (fall) victim_bit <= 1'b0;
                    FALL_FORCES_1: if (fall) victim_bit <= 1'b1;
                    default: ;
                endcase
            end
        end

        // the faulty bit follows a read after the access time, like the model's dout
        if (ce && !we) begin
            read_hit <= #(ACCESS_NS) kind != NONE && a == victim;
            read_bit <= #(ACCESS_NS) stored;
        end
    end

    always_comb begin
        dout = cell_dout;
        if (read_hit) dout[bit_index] = read_bit;
    end

endmodule


module bist_bench;

    import bist_faults::*;

    localparam real PERIOD_NS = 20.0;
    localparam int RUN_CYCLES = 16 * 10 + 1;  // 160 operations, then the last read's compare
    localparam int DONE_LIMIT = 400;
    localparam int BENCH_LIMIT = 40000;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic start = 1'b0;
    logic func_ce = 1'b0, func_we = 1'b0;
    logic [3:0] func_a = 4'd0;
    logic [15:0] func_d = 16'h0000;

    logic mem_ce, mem_we;
    logic [3:0] mem_a;
    logic [15:0] mem_d, mem_dout, cell_dout;
    logic busy, done, pass, fail;
    logic [3:0] fail_addr;
    logic [2:0] fail_element;
    logic [15:0] fail_bits;

    logic clear = 1'b0;
    logic [3:0] kind = NONE, victim = 4'd0, aggressor = 4'd0, bit_index = 4'd0;

    int failures = 0;
    int cases = 0;
    int cycle = 0;
    int seed = 20261225;

    always #(PERIOD_NS / 2) clk = !clk;

    always @(posedge clk) begin
        cycle <= cycle + 1;
        if (cycle > BENCH_LIMIT) $fatal(1, "bench ran past %0d cycles", BENCH_LIMIT);
    end

    // edges that pass the engine's clock gate
    int gated_edges = 0;

    always @(posedge engine.gated_clk) gated_edges++;

    // The engine's compare takes an unknown dout as a match, so the bench counts those edges itself.
    int unknown_compares = 0;

    always @(posedge clk) if (engine.check === 1'b1 && $isunknown(mem_dout)) unknown_compares++;

    march_bist engine (
        .clk, .rst_n, .start,
        .func_ce, .func_we, .func_a, .func_d,
        .mem_ce, .mem_we, .mem_a, .mem_d, .mem_dout,
        .busy, .done, .pass, .fail, .fail_addr, .fail_element, .fail_bits
    );

    // The engine's registers have no clock-to-Q in RTL, so their outputs would change at the
    // very edge that the macro samples, inside its hold window. The routed engine holds the
    // pins at least 1 ns past the edge (flow/bist.sdc, bist_hold_slack), so the bench delays
    // them by that much on their way to the macro.
    localparam real LAUNCH_NS = 1.0;

    logic pin_ce, pin_we;
    logic [3:0] pin_a;
    logic [15:0] pin_d;

    assign #(LAUNCH_NS) {pin_ce, pin_we, pin_a, pin_d} = {mem_ce, mem_we, mem_a, mem_d};

    fault_site site (
        .clk, .clear, .kind, .victim, .aggressor, .bit_index,
        .ce(pin_ce), .we(pin_we), .a(pin_a), .d(pin_d),
        .cell_dout, .dout(mem_dout)
    );

    sram16x16 macro (
        .clk, .ce(pin_ce), .we(pin_we), .a(pin_a), .d(pin_d),
        .test_ref0(1'b0), .test_ref1(1'b0), .test_wa(1'b0),
        .dout(cell_dout)
    );

    // Unknown compares count against the case in which they happened.
    int unknown_counted = 0;

    task automatic verdict(input string name, input bit wrong, input string detail);
        if (unknown_compares != unknown_counted) begin
            wrong = 1;
            detail = {detail, $sformatf(", %0d compares of an unknown dout", unknown_compares - unknown_counted)};
            unknown_counted = unknown_compares;
        end
        cases++;
        if (wrong) failures++;
        if (wrong) $display("verdict WRONG %s: %s", name, detail);
        else $display("verdict ok %s: %s", name, detail);
    endtask

    task automatic random_port();
        func_ce = $random(seed);
        func_we = $random(seed);
        func_a  = $random(seed);
        func_d  = $random(seed);
    endtask

    task automatic idle_port();
        func_ce = 1'b0;
        func_we = 1'b0;
    endtask

    // Engine idle: every macro pin follows the functional port, and a word written
    // through the port reads back through the model.
    // clocks until done, at most DONE_LIMIT, with the functional port at random; start is
    // released at the first falling edge unless hold_start
    task automatic wait_done(input bit hold_start, output int cycles);
        cycles = 0;
        while (done !== 1'b1 && cycles < DONE_LIMIT) begin
            @(negedge clk) begin
                random_port();
                if (!hold_start) start = 1'b0;
            end
            @(posedge clk) #1;
            cycles++;
        end
    endtask

    task automatic passthrough(input string name, input logic [3:0] word, input logic [15:0] data);
        int mismatches = 0;
        logic [15:0] read_back;

        for (int i = 0; i < 64; i++) begin
            @(negedge clk) random_port();
            #1;
            if ({mem_ce, mem_we, mem_a, mem_d} !== {func_ce, func_we, func_a, func_d} || busy !== 1'b0)
                mismatches++;
        end

        @(negedge clk) {func_ce, func_we, func_a, func_d} = {1'b1, 1'b1, word, data};
        @(negedge clk) {func_ce, func_we, func_a, func_d} = {1'b1, 1'b0, word ^ 4'hf, ~data};
        @(negedge clk) {func_ce, func_we, func_a} = {1'b1, 1'b0, word};
        @(negedge clk) idle_port();
        @(posedge clk) read_back = mem_dout;
        verdict(name, mismatches != 0 || read_back !== data,
                $sformatf("%0d of 64 cycles with a pin apart from the port, word %0d read back %h, wrote %h",
                          mismatches, word, read_back, data));
    endtask

    // Engine idle for a long stretch: the status holds, the pins follow the port and no edge
    // passes the clock gate. start stays as the caller left it.
    task automatic watch_idle(input int length, output string detail, output bit wrong);
        logic [26:0] status;
        int changes = 0;
        int mismatches = 0;
        int edges;

        @(posedge clk) #1;
        status = {busy, done, pass, fail, fail_addr, fail_element, fail_bits};
        edges = gated_edges;
        for (int i = 0; i < length; i++) begin
            @(negedge clk) random_port();
            @(posedge clk) #1;
            if ({busy, done, pass, fail, fail_addr, fail_element, fail_bits} !== status) changes++;
            if ({mem_ce, mem_we, mem_a, mem_d} !== {func_ce, func_we, func_a, func_d}) mismatches++;
        end
        edges = gated_edges - edges;
        idle_port();
        wrong = changes != 0 || mismatches != 0 || edges != 0 || busy !== 1'b0;
        detail = $sformatf("start %b for %0d cycles: %0d with the status changed, %0d with a pin apart from the port, %0d gated clock edges",
                           start, length, changes, mismatches, edges);
    endtask

    task automatic long_idle(input string name, input int length);
        string detail;
        bit wrong;

        watch_idle(length, detail, wrong);
        verdict(name, wrong, detail);
    endtask

    // A good run with start left high, then a long idle with start still high, then start
    // released, which takes one gated edge to record.
    task automatic idle_start_held(input string name, input int length);
        int cycles = 0;
        int edges;
        bit wrong;
        string detail;

        @(negedge clk) start = 1'b1;
        @(posedge clk) #1;
        wait_done(1'b1, cycles);
        idle_port();
        watch_idle(length, detail, wrong);
        detail = {$sformatf("done %b pass %b after %0d cycles, ", done, pass, cycles), detail};
        if (cycles != RUN_CYCLES || pass !== 1'b1) wrong = 1;

        edges = gated_edges;
        @(negedge clk) start = 1'b0;
        repeat (4) @(posedge clk) #1;
        edges = gated_edges - edges;
        detail = {detail, $sformatf(", %0d gated edges after start fell", edges)};
        if (edges != 1 || busy !== 1'b0 || pass !== 1'b1) wrong = 1;

        verdict(name, wrong, detail);
    endtask

    // Reset asserted in the middle of a run with start high, and released with start still high:
    // the test runs once more from the first edge after the release.
    task automatic start_through_reset(input string name);
        int cycles = 0;
        int restarts = 0;
        bit wrong = 0;
        logic [26:0] in_reset;
        string detail;

        @(negedge clk);
        {kind, victim, aggressor, bit_index} = {NONE, 4'd0, 4'd0, 4'd0};
        clear = 1'b1;
        @(negedge clk) begin
            clear = 1'b0;
            start = 1'b1;
        end
        repeat (40) @(posedge clk);
        @(negedge clk) rst_n = 1'b0;
        #1 in_reset = {busy, done, pass, fail, fail_addr, fail_element, fail_bits};
        repeat (5) @(negedge clk) random_port();
        rst_n = 1'b1;

        @(posedge clk) #1;
        wait_done(1'b1, cycles);
        if (done !== 1'b1) begin
            wrong = 1;
            detail = $sformatf("done did not come within %0d cycles", DONE_LIMIT);
        end else begin
            for (int i = 0; i < 20; i++) begin
                @(posedge clk) #1;
                if (busy !== 1'b0 || done !== 1'b1) restarts++;
            end
            detail = $sformatf("fail %b pass %b after %0d cycles, %0d cycles busy or not done with start held",
                               fail, pass, cycles, restarts);
            if (fail !== 1'b0 || pass !== 1'b1 || cycles != RUN_CYCLES || restarts != 0) wrong = 1;
        end
        detail = {detail, $sformatf(", status %h in reset", in_reset)};
        if (in_reset !== '0) wrong = 1;
        idle_port();
        @(negedge clk) start = 1'b0;

        verdict(name, wrong, detail);
    endtask

    // One full run. Start is sampled high at edge 0, and done must be high after edge RUN_CYCLES.
    task automatic run_case(input string name, input logic [3:0] fault, input logic [3:0] victim_word,
                            input logic [3:0] aggressor_word, input logic [3:0] bit_number,
                            input bit expect_fail, input bit hold_start);
        int cycles = 0;
        int restarts = 0;
        bit wrong = 0;
        string detail;

        @(negedge clk);
        idle_port();
        {kind, victim, aggressor, bit_index} = {fault, victim_word, aggressor_word, bit_number};
        clear = 1'b1;
        @(negedge clk) clear = 1'b0;

        start = 1'b1;
        @(posedge clk) #1;
        wait_done(hold_start, cycles);
        idle_port();

        if (done !== 1'b1) begin
            wrong = 1;
            detail = $sformatf("done did not come within %0d cycles", DONE_LIMIT);
        end else begin
            detail = $sformatf("expect %s, got %s, done after %0d cycles", expect_fail ? "fail" : "pass",
                               fail ? "fail" : "pass", cycles);
            if (fail !== expect_fail || pass !== !expect_fail) wrong = 1;
            if (cycles != RUN_CYCLES) wrong = 1;
            if (expect_fail) begin
                detail = {detail, $sformatf(", first fail word %0d element %0d, bits %h",
                                            fail_addr, fail_element, fail_bits)};
                if (fail_addr !== victim_word || fail_bits !== 16'h0001 << bit_number) wrong = 1;
            end
        end

        // a start held high runs exactly once
        if (hold_start) begin
            for (int i = 0; i < 20; i++) begin
                @(posedge clk) #1;
                if (busy !== 1'b0 || done !== 1'b1) restarts++;
            end
            detail = {detail, $sformatf(", %0d cycles busy or not done with start held", restarts)};
            if (restarts != 0) wrong = 1;
        end
        @(negedge clk) start = 1'b0;

        verdict(name, wrong, detail);
    endtask

    initial begin
        repeat (3) @(posedge clk);
        @(negedge clk) rst_n = 1'b1;
        verdict("status_after_reset", {busy, done, pass, fail, fail_addr, fail_element, fail_bits} !== '0,
                $sformatf("busy %b done %b pass %b fail %b word %h element %h bits %h",
                          busy, done, pass, fail, fail_addr, fail_element, fail_bits));

        passthrough("port_after_reset", 4'd5, 16'h1234);

        run_case("good", NONE, 0, 0, 0, 0, 0);

        run_case("stuck_0_w0_b0", STUCK_0, 0, 0, 0, 1, 0);
        run_case("stuck_0_w9_b15", STUCK_0, 9, 0, 15, 1, 0);
        run_case("stuck_1_w15_b7", STUCK_1, 15, 0, 7, 1, 0);
        run_case("stuck_1_w4_b12", STUCK_1, 4, 0, 12, 1, 0);

        run_case("no_rise_w3_b1", NO_RISE, 3, 0, 1, 1, 0);
        run_case("no_rise_w15_b15", NO_RISE, 15, 0, 15, 1, 0);
        run_case("no_fall_w0_b8", NO_FALL, 0, 0, 8, 1, 0);
        run_case("no_fall_w11_b4", NO_FALL, 11, 0, 4, 1, 0);

        // aggressor below its victim
        run_case("flip_on_rise_w5_w6_b2", FLIP_ON_RISE, 6, 5, 2, 1, 0);
        run_case("flip_on_fall_w7_w8_b13", FLIP_ON_FALL, 8, 7, 13, 1, 0);
        run_case("rise_forces_0_w2_w3_b5", RISE_FORCES_0, 3, 2, 5, 1, 0);
        run_case("rise_forces_1_w12_w13_b10", RISE_FORCES_1, 13, 12, 10, 1, 0);
        run_case("fall_forces_0_w0_w1_b14", FALL_FORCES_0, 1, 0, 14, 1, 0);
        run_case("fall_forces_1_w14_w15_b0", FALL_FORCES_1, 15, 14, 0, 1, 0);

        // aggressor above its victim
        run_case("flip_on_rise_w6_w5_b3", FLIP_ON_RISE, 5, 6, 3, 1, 0);
        run_case("flip_on_fall_w8_w7_b11", FLIP_ON_FALL, 7, 8, 11, 1, 0);
        run_case("rise_forces_0_w3_w2_b6", RISE_FORCES_0, 2, 3, 6, 1, 0);
        run_case("rise_forces_1_w13_w12_b9", RISE_FORCES_1, 12, 13, 9, 1, 0);
        run_case("fall_forces_0_w1_w0_b15", FALL_FORCES_0, 0, 1, 15, 1, 0);
        run_case("fall_forces_1_w15_w14_b1", FALL_FORCES_1, 14, 15, 1, 1, 0);

        // no reset between a failing run and the next
        run_case("good_after_fail", NONE, 0, 0, 0, 0, 0);
        run_case("good_start_held", NONE, 0, 0, 0, 0, 1);
        run_case("stuck_0_start_held", STUCK_0, 10, 0, 6, 1, 1);

        // clock gate
        long_idle("idle_start_low", 300);
        run_case("good_after_idle", NONE, 0, 0, 0, 0, 0);
        idle_start_held("idle_start_high", 300);
        run_case("stuck_1_after_idle", STUCK_1, 7, 0, 3, 1, 0);
        start_through_reset("good_start_through_reset");

        passthrough("port_after_runs", 4'd10, 16'hc3a5);

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
