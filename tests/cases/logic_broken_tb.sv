// Does not compile: the register has no port named clock
module logic_broken_tb;
    logic clock;
    vco_trim dut (.clock(clock));
endmodule
