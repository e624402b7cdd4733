// stops with $fatal before printing any figure
module bist_fatal;
    initial $fatal(1, "stopped");
endmodule
