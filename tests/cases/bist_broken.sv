// does not compile: the port list is never closed
module bist_broken (
    input logic clk
endmodule
