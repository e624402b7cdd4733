`timescale 1ns/1ps
// Real-number model of the sram16x16 macro: the array as bits, the read path as voltages.
// A read starts at the rising clock edge. The wordlines rise after T_RWL_NS, each
// read bitline falls at its cell's current over C_RBL, ref at the replica's, and
// tbl fires sae when it crosses vdd/2. The latch then resolves the sign of rbl - ref
// in a time that grows with the log of 1/|rbl - ref|. The defaults are the block
// figures of the tt corner at 1.5 V; benches/model_access.py writes them for any corner.
// Every word powers up unknown. An input that changes inside its setup or hold window
// around the rising clock edge spoils that cycle's access: the words it could have
// written and the read it could have changed go to X, with a warning naming the pin.
module sram16x16 #(
    // supply
    parameter real VDD_V = 1.5,

    // clock to wordlines, and clock fall to precharge
    parameter real T_RWL_NS = 1.76,
    parameter real T_RWL_REPLICA_NS = 1.811,
    parameter real T_PRECHARGE_NS = 1.222,

    // Each line is kicked V_KICK above vdd by the channel charge of its rising
    // wordline, and falls in a straight line from T_START after the wordline's
    // 50% point, at its stack current over its capacitance.

    // read bitline, and its level at sae over a cell holding 1
    parameter real I_CELL_UA = 6.527,
    parameter real I_LEAK_UA = 3.692e-06,
    parameter real C_RBL_FF = 24.7,
    parameter real V_KICK_RBL_V = 0.1529,
    parameter real T_START_RBL_NS = 0.6524,
    parameter real V_KICK_RBL1_V = 0.05039,

    // ref, by test_ref code
    parameter real I_REF00_UA = 52.22,
    parameter real I_REF01_UA = 13.05,
    parameter real I_REF10_UA = 65.27,
    parameter real I_REF11_UA = 84.85,
    parameter real C_REF_FF = 429,
    parameter real V_KICK_REF_V = 0.09666,
    parameter real T_START_REF_NS = 0.5708,

    // tbl, both stacks or one (test_ref 01)
    parameter real I_TBL_UA = 13.05,
    parameter real I_TBL01_UA = 6.527,
    parameter real C_TBL_FF = 20.72,
    parameter real V_KICK_TBL_V = 0.3485,
    parameter real T_START_TBL_NS = 0.4859,

    // tbl at vdd/2 to sae at vdd/2
    parameter real T_SAE_NS = 0.7825,

    // sae to dout for each edge of dout, t = T_LATCH + TAU_LATCH * ln(DV_LATCH / |rbl - ref|)
    parameter real T_LATCH_RISE_NS = 0.7015,
    parameter real TAU_LATCH_RISE_NS = 0.0481,
    parameter real T_LATCH_FALL_NS = 0.8582,
    parameter real TAU_LATCH_FALL_NS = 0.03647,
    parameter real DV_LATCH_V = 0.1,
    parameter real DV_FLOOR_V = 1e-4,

    // write: a 1 is written when the cell's write-1 margin is positive, and
    // under test_wa only when it is at least the screen. Any margin above the
    // screen behaves alike; the default is the sign-off's write_margin_1 figure.
    parameter real W1_MARGIN_MV = 146.0,
    parameter real WA_SCREEN_MV = 50.0,

    // Setup and hold of each input group, from the clk pin's rising edge to the
    // input pin, both at mid-supply. The defaults are the macro's limits, and
    // model/setup_hold.csv holds the figures of each corner.
    parameter real T_SETUP_ADDRESS_NS = 3.0,
    parameter real T_HOLD_ADDRESS_NS = 0.1,
    parameter real T_SETUP_DATA_NS = 3.0,
    parameter real T_HOLD_DATA_NS = 0.1,
    parameter real T_SETUP_CONTROL_NS = 3.0,
    parameter real T_HOLD_CONTROL_NS = 0.1,
    parameter real T_SETUP_TEST_NS = 3.0,
    parameter real T_HOLD_TEST_NS = 0.1
) (
    input  logic        clk,
    input  logic        ce,
    input  logic        we,
    input  logic [3:0]  a,
    input  logic [15:0] d,
    input  logic        test_ref0,
    input  logic        test_ref1,
    input  logic        test_wa,
    output logic [15:0] dout
);

    // array and per-cell weakness
    // read_fraction scales a 0 cell's read current, and leak_ua is the current
    // a 1 cell's read stack passes. Testbenches set them by hierarchical name.
    logic [15:0] word [0:15];
    real read_fraction [0:255];
    real leak_ua [0:255];
    real write1_margin_mv [0:255];

    // read in flight, as seen at sae
    event read_start;
    integer read_count;
    real sae_at;
    real rbl_v [0:15];
    real ref_v;
    real dout_at [0:15];
    logic [15:0] sensed;
    logic aborted;

    initial begin
        dout = 16'hffff;
        read_count = 0;
        aborted = 1'b0;
        sae_at = 0.0;
        for (int i = 0; i < 16; i++) word[i] = 'x;
        for (int i = 0; i < 256; i++) begin
            read_fraction[i] = 1.0;
            leak_ua[i] = I_LEAK_UA;
            write1_margin_mv[i] = W1_MARGIN_MV;
        end
    end

    function automatic real ref_current(input logic code1, input logic code0);
        case ({code1, code0})
            2'b00: ref_current = I_REF00_UA;
            2'b01: ref_current = I_REF01_UA;
            2'b10: ref_current = I_REF10_UA;
            default: ref_current = I_REF11_UA;
        endcase
    endfunction

    // uA over fF is V/ns
    function automatic real slope(input real current_ua, input real load_ff);
        slope = current_ua / load_ff;
    endfunction

    function automatic real latch_delay(input real dv, input logic one);
        real size;
        size = (dv < 0.0) ? -dv : dv;
        if (size < DV_FLOOR_V) size = DV_FLOOR_V;
        if (one) latch_delay = T_LATCH_RISE_NS + TAU_LATCH_RISE_NS * $ln(DV_LATCH_V / size);
        else latch_delay = T_LATCH_FALL_NS + TAU_LATCH_FALL_NS * $ln(DV_LATCH_V / size);
    endfunction

    // input pins, one bit each
    localparam int PINS = 25;
    localparam int PIN_A = 16, PIN_CE = 20, PIN_WE = 21, PIN_REF0 = 22, PIN_REF1 = 23, PIN_WA = 24;
    // A change exactly at a limit passes. The half picosecond covers the rounding of $realtime.
    localparam real RESOLUTION_NS = 0.0005;

    logic [PINS-1:0] pins, pins_seen;
    real changed_at [0:PINS-1];
    real edge_at;
    logic [PINS-1:0] sampled, late;
    integer violations;

    assign pins = {test_wa, test_ref1, test_ref0, we, ce, a, d};

    initial begin
        edge_at = -1.0e9;
        violations = 0;
        late = '0;
        sampled = '0;
        pins_seen = 'x;
        for (int i = 0; i < PINS; i++) changed_at[i] = -1.0e9;
    end

    function automatic string pin_name(input int index);
        if (index < PIN_A) return $sformatf("d[%0d]", index);
        if (index < PIN_CE) return $sformatf("a[%0d]", index - PIN_A);
        case (index)
            PIN_CE: return "ce";
            PIN_WE: return "we";
            PIN_REF0: return "test_ref0";
            PIN_REF1: return "test_ref1";
            default: return "test_wa";
        endcase
    endfunction

    function automatic real setup_ns(input int index);
        if (index < PIN_A) return T_SETUP_DATA_NS;
        if (index < PIN_CE) return T_SETUP_ADDRESS_NS;
        if (index < PIN_REF0) return T_SETUP_CONTROL_NS;
        return T_SETUP_TEST_NS;
    endfunction

    function automatic real hold_ns(input int index);
        if (index < PIN_A) return T_HOLD_DATA_NS;
        if (index < PIN_CE) return T_HOLD_ADDRESS_NS;
        if (index < PIN_REF0) return T_HOLD_CONTROL_NS;
        return T_HOLD_TEST_NS;
    endfunction

    // pins whose value at the edge is in doubt: late or unknown
    function automatic logic [PINS-1:0] doubt();
        for (int i = 0; i < PINS; i++) doubt[i] = late[i] || $isunknown(sampled[i]);
    endfunction

    function automatic logic enable_may(input logic [PINS-1:0] unsure);
        return unsure[PIN_CE] || sampled[PIN_CE] === 1'b1;
    endfunction

    function automatic logic write_may(input logic [PINS-1:0] unsure);
        return enable_may(unsure) && (unsure[PIN_WE] || sampled[PIN_WE] === 1'b1);
    endfunction

    function automatic logic read_may(input logic [PINS-1:0] unsure);
        return enable_may(unsure) && (unsure[PIN_WE] || sampled[PIN_WE] === 1'b0);
    endfunction

    // whether a pin can change what this edge does
    function automatic logic matters(input int index);
        logic [PINS-1:0] unsure;
        unsure = doubt();
        if (index < PIN_A || index == PIN_WA) return write_may(unsure);
        if (index == PIN_REF0 || index == PIN_REF1) return read_may(unsure);
        if (index == PIN_CE) return 1'b1;
        return enable_may(unsure);
    endfunction

    string model_path;
    initial model_path = $sformatf("%m");

    task automatic warn(input string kind, input int index);
        violations = violations + 1;
        $display("%0s: %0s violation on %0s, changed at %0.3f ns, %0.3f ns from the clk edge at %0.3f ns",
                 model_path, kind, pin_name(index), changed_at[index],
                 (kind == "setup") ? edge_at - changed_at[index] : changed_at[index] - edge_at, edge_at);
    endtask

    // every word whose address agrees with the sampled one in its sure bits
    task automatic spoil_words(input logic [3:0] row, input logic [3:0] unsure);
        for (int w = 0; w < 16; w++)
            if (((w[3:0] ^ row) & ~unsure) === 4'b0000) word[w] = 'x;
    endtask

    // The read in flight is cancelled and dout goes unknown at once.
    task automatic spoil_read();
        read_count = read_count + 1;
        dout = 'x;
    endtask

    // What this edge does with the pins as sampled, the late ones in doubt. It
    // runs again after each hold violation, and then only adds unknowns.
    task automatic act(input logic at_edge);
        logic [PINS-1:0] unsure;
        logic [3:0] row;
        logic enabled, write_clean, read_clean;
        unsure = doubt();
        row = sampled[PIN_A +: 4];
        enabled = !unsure[PIN_CE] && sampled[PIN_CE] && !unsure[PIN_WE] && unsure[PIN_A +: 4] == 4'b0000;
        write_clean = enabled && sampled[PIN_WE];
        read_clean = enabled && !sampled[PIN_WE] && !unsure[PIN_REF0] && !unsure[PIN_REF1];

        if (write_clean) begin
            if (at_edge) write_word(row, sampled[15:0], unsure[PIN_WA] ? 1'b0 : sampled[PIN_WA]);
            if (unsure[PIN_WA]) word[row] = 'x;
            for (int b = 0; b < 16; b++)
                if (late[b]) word[row][b] = 1'bx;
        end else if (write_may(unsure)) begin
            spoil_words(row, unsure[PIN_A +: 4]);
        end

        if (read_clean) begin
            if (at_edge) start_read(row, sampled[PIN_REF1], sampled[PIN_REF0]);
        end else if (read_may(unsure)) begin
            spoil_read();
        end
    endtask

    // registered access, after the setup check
    always @(posedge clk) begin
        edge_at = $realtime;
        sampled = {test_wa, test_ref1, test_ref0, we, ce, a, d};
        late = '0;
        for (int i = 0; i < PINS; i++)
            if (edge_at - changed_at[i] < setup_ns(i) - RESOLUTION_NS) late[i] = 1'b1;
        for (int i = 0; i < PINS; i++)
            if (late[i] && matters(i)) warn("setup", i);
        act(1'b1);
    end

    // hold check
    always @(pins) begin
        for (int i = 0; i < PINS; i++) begin
            if (pins[i] !== pins_seen[i]) begin
                changed_at[i] = $realtime;
                if ($realtime - edge_at < hold_ns(i) - RESOLUTION_NS && !late[i]) begin
                    late[i] = 1'b1;
                    if (matters(i)) begin
                        warn("hold", i);
                        act(1'b0);
                    end
                end
            end
        end
        pins_seen = pins;
    end

    // Precharge starts T_PRECHARGE_NS after the clock falls. If tbl has not
    // fired sae by then, sae never fires and dout keeps its last value.
    always @(negedge clk)
        if (read_count > 0 && sae_at > $realtime + T_PRECHARGE_NS) aborted = 1'b1;

    task automatic write_word(input logic [3:0] row, input logic [15:0] data, input logic assist);
        logic [15:0] next;
        real needed;
        next = data;
        needed = assist ? WA_SCREEN_MV : 0.0;
        for (int b = 0; b < 16; b++)
            if (data[b] && !word[row][b] && write1_margin_mv[16 * row + b] < needed) next[b] = 1'b0;
        word[row] = next;
    endtask

    // volts a line has fallen by time t after the clock edge
    function automatic real fall(input real current_ua, input real load_ff, input real t, input real wordline,
                                 input real start);
        real moving;
        moving = t - wordline - start;
        fall = (moving > 0.0) ? slope(current_ua, load_ff) * moving : 0.0;
    endfunction

    task automatic start_read(input logic [3:0] row, input logic code1, input logic code0);
        real t_sense, current, dv;
        logic one;

        // tbl from its kick down to vdd/2, then the sae buffer
        current = (code1 == 1'b0 && code0 == 1'b1) ? I_TBL01_UA : I_TBL_UA;
        t_sense = T_RWL_REPLICA_NS + T_START_TBL_NS + (V_KICK_TBL_V + VDD_V / 2.0) / slope(current, C_TBL_FF)
                  + T_SAE_NS;
        sae_at = $realtime + t_sense;

        ref_v = VDD_V + V_KICK_REF_V
                - fall(ref_current(code1, code0), C_REF_FF, t_sense, T_RWL_REPLICA_NS, T_START_REF_NS);
        if (ref_v < 0.0) ref_v = 0.0;
        for (int b = 0; b < 16; b++) begin
            one = word[row][b];
            if (one === 1'b1)
                rbl_v[b] = VDD_V + V_KICK_RBL1_V
                           - fall(leak_ua[16 * row + b], C_RBL_FF, t_sense, T_RWL_NS, T_START_RBL_NS);
            else
                rbl_v[b] = VDD_V + V_KICK_RBL_V
                           - fall(read_fraction[16 * row + b] * I_CELL_UA, C_RBL_FF, t_sense, T_RWL_NS, T_START_RBL_NS);
            if (rbl_v[b] < 0.0) rbl_v[b] = 0.0;
            dv = rbl_v[b] - ref_v;
            // the latch goes the way of rbl - ref, right or wrong, and an unknown cell reads unknown
            sensed[b] = (dv > 0.0);
            dout_at[b] = sae_at + latch_delay(dv, sensed[b]);
            if ($isunknown(one)) sensed[b] = 1'bx;
        end
        aborted = 1'b0;
        read_count = read_count + 1;
        ->read_start;
    endtask

    // one sensing path a bit
    for (genvar b = 0; b < 16; b++) begin : column
        integer mine;
        real at;
        logic value;
        always @(read_start) begin
            mine = read_count;
            at = dout_at[b];
            value = sensed[b];
            #(at - $realtime);
            if (mine == read_count && !aborted) dout[b] = value;
        end
    end

endmodule
