// Self-checking bench of the trim register against a behavioural model
`timescale 1ns / 1ps

module vco_trim_tb;

    localparam int HALF_PERIOD_NS = 50;
    localparam int SETTLE_NS = 10;
    localparam int TIME_LIMIT_NS = 20_000_000;

    // Random frames
    localparam int RANDOM_SEED = 5150;
    localparam int RANDOM_FRAMES = 400;
    localparam int LONGEST_RANDOM_FRAME = 20;

    // {en, amp, band}
    localparam logic [7:0] RESET_WORD = {1'b0, 3'd4, 4'd8};
    localparam int WORD_BITS = 8;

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

    // Model
    bit         frame[$];      // bits since the last load edge, first bit first
    bit         shifted[$];    // last eight bits shifted since reset, oldest first
    logic [7:0] model_word;

    int    failures = 0;
    int    seed = RANDOM_SEED;
    int    copies = 0;
    int    short_refusals = 0;
    int    long_refusals = 0;
    string step = "start";

    function automatic void model_reset();
        frame.delete();
        shifted.delete();
        model_word = RESET_WORD;
    endfunction

    function automatic void model_edge(input bit data, input bit load);
        if (!load) begin
            frame.push_back(data);
            shifted.push_back(data);
            if (shifted.size() > WORD_BITS)
                void'(shifted.pop_front());
        end else begin
            if (frame.size() == WORD_BITS) begin
                for (int i = 0; i < WORD_BITS; i++)
                    model_word[WORD_BITS - 1 - i] = frame[i];
                copies++;
            end else if (frame.size() > WORD_BITS) begin
                long_refusals++;
            end else if (frame.size() > 0) begin
                short_refusals++;
            end
            frame.delete();
        end
    endfunction

    // Comparison

    function automatic void check(input string name, input bit unknown, input bit agrees,
                                  input string seen, input string expected);
        if (unknown) begin
            $display("unknown: %s, at %t: %s = %s, expected %s", step, $time, name, seen, expected);
            failures++;
        end else if (!agrees) begin
            $display("mismatch: %s, at %t: %s = %s, expected %s", step, $time, name, seen, expected);
            failures++;
        end
    endfunction

    function automatic void compare();
        check("en", $isunknown(en), en === model_word[7],
              $sformatf("%b", en), $sformatf("%b", model_word[7]));
        check("amp", $isunknown(amp), amp === model_word[6:4],
              $sformatf("%b", amp), $sformatf("%b", model_word[6:4]));
        check("band", $isunknown(band), band === model_word[3:0],
              $sformatf("%b", band), $sformatf("%b", model_word[3:0]));

        // The architecture gives sdo no value before eight bits have passed since reset
        if (shifted.size() == WORD_BITS)
            check("sdo", $isunknown(sdo), sdo === shifted[0], $sformatf("%b", sdo), $sformatf("%b", shifted[0]));
        else
            check("sdo", $isunknown(sdo), 1'b1, $sformatf("%b", sdo), "0 or 1");
    endfunction

    // Directed cases also hold the outputs to a word written out by hand, so that a slip in the
    // model cannot pass unseen
    function automatic void expect_word(input logic [7:0] word);
        if ({en, amp, band} !== word) begin
            $display("mismatch: %s, at %t: {en, amp, band} = %b, the architecture gives %b",
                     step, $time, {en, amp, band}, word);
            failures++;
        end
        if (model_word !== word) begin
            $display("bench model: %s, at %t: the model holds %b, the architecture gives %b",
                     step, $time, model_word, word);
            failures++;
        end
    endfunction

    // Stimulus

    // sdi and sle change with sclk low, half a period from the rising edge
    task automatic clock(input bit data, input bit load);
        sdi = data;
        sle = load;
        #(HALF_PERIOD_NS - SETTLE_NS) compare();
        #SETTLE_NS sclk = 1'b1;
        model_edge(data, load);
        #SETTLE_NS compare();
        #(HALF_PERIOD_NS - SETTLE_NS) sclk = 1'b0;
    endtask

    // sdi is high on a load edge, so that a shift there would show on sdo
    task automatic load();
        clock(1'b1, 1'b1);
    endtask

    task automatic shift_bits(input logic [31:0] bits, input int length);
        for (int i = length - 1; i >= 0; i--)
            clock(bits[i], 1'b0);
    endtask

    task automatic send(input string name, input logic [31:0] bits, input int length);
        step = name;
        shift_bits(bits, length);
        load();
    endtask

    // Asynchronous, with sclk low and no edge near
    task automatic reset_pulse();
        #(HALF_PERIOD_NS / 2) rst_n = 1'b0;
        model_reset();
        #SETTLE_NS compare();
        expect_word(RESET_WORD);
        #HALF_PERIOD_NS rst_n = 1'b1;
        #SETTLE_NS compare();
        expect_word(RESET_WORD);
    endtask

    function automatic int random_below(input int limit);
        return int'({$random(seed)} % limit);
    endfunction

    task automatic random_frames();
        int length;
        int loads;
        for (int n = 0; n < RANDOM_FRAMES; n++) begin
            // A third of the frames are 8 bits long, so that enough of them copy
            length = random_below(3) == 0 ? WORD_BITS : random_below(LONGEST_RANDOM_FRAME + 1);
            step = $sformatf("random frame %0d of %0d bits", n, length);
            for (int i = 0; i < length; i++)
                clock(random_below(2) == 1, random_below(32) == 0);

            // No load edge now and then, so that the frame runs into the next
            loads = random_below(4);
            repeat (loads) clock(random_below(2) == 1, 1'b1);
            if (random_below(50) == 0)
                reset_pulse();
        end
    endtask

    initial begin
        #TIME_LIMIT_NS $fatal(1, "vco_trim_tb: time limit of %0d ns reached in %s", TIME_LIMIT_NS, step);
    end

    initial begin
        int copies_before_random;

        $timeformat(-9, 0, " ns", 0);
        sclk = 1'b0;
        sle = 1'b0;
        sdi = 1'b0;
        rst_n = 1'b1;

        step = "first reset";
        reset_pulse();

        // Design review, faults in the plan, R10: a partial load after reset must leave the outputs alone
        send("4 bits after reset", 4'b0101, 4);
        expect_word(RESET_WORD);

        send("good frame", 8'b1_011_0101, 8);
        expect_word(8'b1_011_0101);

        // Second review of the plan, S2: each wrong length is followed by a good frame
        send("short frame of 4 bits", 4'b1111, 4);
        expect_word(8'b1_011_0101);
        send("good frame after 4 bits", 8'b1_110_0010, 8);
        expect_word(8'b1_110_0010);

        send("short frame of 7 bits", 7'b101_1010, 7);
        expect_word(8'b1_110_0010);
        send("good frame after 7 bits", 8'b0_101_1010, 8);
        expect_word(8'b0_101_1010);

        send("long frame of 9 bits", 9'b1_0000_0001, 9);
        expect_word(8'b0_101_1010);
        send("good frame after 9 bits", 8'b1_111_1111, 8);
        expect_word(8'b1_111_1111);

        send("long frame of 16 bits", 16'b0101_1010_1001_0110, 16);
        expect_word(8'b1_111_1111);
        send("good frame after 16 bits", 8'b0_000_0000, 8);
        expect_word(8'b0_000_0000);

        // A four-bit count that does not stop would read 8 again here
        send("long frame of 24 bits", 24'h12_34_e7, 24);
        expect_word(8'b0_000_0000);
        send("good frame after 24 bits", 8'b1_001_0110, 8);
        expect_word(8'b1_001_0110);

        // Eight bits with a load edge between them, which a count kept over a refusal would copy
        send("first half of a split frame", 4'b1010, 4);
        send("second half of a split frame", 4'b0101, 4);
        expect_word(8'b1_001_0110);

        step = "sle held high after a good frame";
        shift_bits(8'b0_011_1100, 8);
        load();
        expect_word(8'b0_011_1100);
        for (int i = 0; i < 4; i++)
            clock(i[0], 1'b1);
        expect_word(8'b0_011_1100);
        send("good frame after sle held high", 8'b1_100_0011, 8);
        expect_word(8'b1_100_0011);

        step = "sle held high with no frame";
        repeat (3) load();
        expect_word(8'b1_100_0011);

        step = "reset in the middle of a frame";
        shift_bits(5'b10110, 5);
        reset_pulse();
        send("3 bits after a reset in a frame", 3'b011, 3);
        expect_word(RESET_WORD);
        send("good frame after a reset in a frame", 8'b1_010_1001, 8);
        expect_word(8'b1_010_1001);

        send("back-to-back frame 1", 8'h01, 8);
        expect_word(8'h01);
        send("back-to-back frame 2", 8'h80, 8);
        expect_word(8'h80);
        send("back-to-back frame 3", 8'h7f, 8);
        expect_word(8'h7f);
        send("back-to-back frame 4", 8'hfe, 8);
        expect_word(8'hfe);
        send("back-to-back frame 5", 8'h55, 8);
        expect_word(8'h55);
        send("back-to-back frame 6", 8'haa, 8);
        expect_word(8'haa);

        copies_before_random = copies;
        random_frames();
        $display("random frames from seed %0d: %0d copied, %0d short and %0d long refused in all",
                 RANDOM_SEED, copies - copies_before_random, short_refusals, long_refusals);

        // A random run with few copies tests little, so fewer than 20 count as a failure
        if (copies - copies_before_random < 20) begin
            $display("coverage: only %0d random frames copied, at least 20 needed",
                     copies - copies_before_random);
            failures++;
        end

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
