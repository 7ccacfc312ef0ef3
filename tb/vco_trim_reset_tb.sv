// Reset test of the trim register
`timescale 1ns / 1ps

module vco_trim_reset_tb;

    localparam int HALF_PERIOD_NS = 50;
    localparam int SETTLE_NS = 10;

    localparam logic       RESET_EN = 1'b0;
    localparam logic [2:0] RESET_AMP = 3'd4;
    localparam logic [3:0] RESET_BAND = 4'd8;

    logic       rst_n;
    logic       sclk;
    logic       sdi;
    logic       sle;
    wire        sdo;
    wire  [3:0] band;
    wire  [2:0] amp;
    wire        en;

    vco_trim dut (
        .rst_n(rst_n),
        .sclk (sclk),
        .sdi  (sdi),
        .sle  (sle),
        .sdo  (sdo),
        .band (band),
        .amp  (amp),
        .en   (en)
    );

    int unknown_outputs = 0;
    int reset_mismatches = 0;
    int checks = 0;

    function automatic void check_bit(input string name, input string when, input logic seen,
                                      input logic expected, input bit has_value);
        if ($isunknown(seen)) begin
            $display("unknown: %s, at %t: %s = %b", when, $time, name, seen);
            unknown_outputs++;
        end else if (has_value && seen !== expected) begin
            $display("reset mismatch: %s, at %t: %s = %b, reset gives %b", when, $time, name, seen, expected);
            reset_mismatches++;
        end
    endfunction

    function automatic void check(input string when);
        checks++;
        check_bit("en", when, en, RESET_EN, 1'b1);
        for (int i = 0; i < 3; i++)
            check_bit($sformatf("amp[%0d]", i), when, amp[i], RESET_AMP[i], 1'b1);
        for (int i = 0; i < 4; i++)
            check_bit($sformatf("band[%0d]", i), when, band[i], RESET_BAND[i], 1'b1);

        // The architecture gives sdo no reset value, so it need only be known
        check_bit("sdo", when, sdo, 1'b0, 1'b0);
    endfunction

    // Ones on sdi, with a load edge after 8 bits, which a register out of reset would copy,
    // and another after 9
    task automatic clock_in_reset(input int index);
        sdi = 1'b1;
        sle = index == 8 || index == 18;
        #(HALF_PERIOD_NS - SETTLE_NS) check($sformatf("rst_n low, sclk low before edge %0d", index));
        #SETTLE_NS sclk = 1'b1;
        #SETTLE_NS check($sformatf("rst_n low, after rising sclk %0d", index));
        #(HALF_PERIOD_NS - SETTLE_NS) sclk = 1'b0;
    endtask

    task automatic clock(input bit data, input bit load);
        sdi = data;
        sle = load;
        #HALF_PERIOD_NS sclk = 1'b1;
        #HALF_PERIOD_NS sclk = 1'b0;
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);

        // These are nonblocking so that the change from x lands after the register waits on its
        // reset edge at time 0. Blocking ones would race it.
        sclk <= 1'b0;
        sle <= 1'b0;
        sdi <= 1'b0;
        rst_n <= 1'b0;

        #SETTLE_NS check("rst_n low from the start, sclk low");
        #HALF_PERIOD_NS check("rst_n held low, sclk low");

        for (int i = 0; i < 20; i++)
            clock_in_reset(i);

        sdi = 1'b0;
        sle = 1'b0;
        #HALF_PERIOD_NS rst_n = 1'b1;
        #SETTLE_NS check("after rst_n rises, sclk low");

        // A copied word, then reset again between edges
        for (int i = 7; i >= 0; i--)
            clock(8'b1_011_0111 >> i, 1'b0);
        clock(1'b0, 1'b1);
        if ({en, amp, band} !== 8'b1_011_0111)
            $display("note: the register did not copy 10110111 before the second reset, so that reset starts from its own values");
        #(HALF_PERIOD_NS / 2) rst_n = 1'b0;
        #SETTLE_NS check("rst_n low over a copied word");
        #HALF_PERIOD_NS rst_n = 1'b1;
        #SETTLE_NS check("after rst_n rises again");

        $display("reset checks: %0d", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("reset_mismatches = %0d", reset_mismatches);
        $finish;
    end

endmodule
