// Latch-based clock gate: gated_clk follows clk in every cycle whose rising edge finds enable high.
// Synthesis takes the kit's integrated clock gate, whose Liberty carries the setup and hold of
// enable against clk, so the flow times the gate without a check of our own. Yosys's read_slang
// is given -D SYNTHESIS by the flow. Icarus gets the same latch and AND as plain logic.

module clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

`ifdef SYNTHESIS
    sky130_fd_sc_hd__dlclkp_1 kit_gate (.CLK(clk), .GATE(enable), .GCLK(gated_clk));
`else
    // transparent while clk is low, so enable may settle or glitch then
    logic enable_latched;

    always_latch begin
        if (!clk) enable_latched <= enable;
    end

    assign gated_clk = clk & enable_latched;
`endif

endmodule
