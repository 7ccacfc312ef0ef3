// Compiles, then stops with a fatal error before it prints a count
module logic_fatal_tb;
    initial $fatal(1, "logic_fatal_tb: stopped on purpose");
endmodule
