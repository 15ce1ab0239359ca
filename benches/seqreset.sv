// bpa_seq reset test

`timescale 1ns / 1ps

module seqreset;

    localparam real CLOCK_PERIOD = 72.338;
    localparam int  RESET_CLOCKS = 3;
    localparam int  READ_CLOCKS = 32;
    localparam real COMPARATOR_LAG = 30.0;

    logic       clk = 1'b0;
    logic       test, en_pin, mode_pin;
    wire        clo, chi;
    wire        en_pa, mode_pa, pass;
    wire  [2:0] result;

    int         unknown_outputs = 0;
    int         clocks_counted = 0;
    bit         counting = 1'b0;

    bpa_seq seq (
        .clk     (clk),
        .test    (test),
        .en_pin  (en_pin),
        .mode_pin(mode_pin),
        .clo     (clo),
        .chi     (chi),
        .en_pa   (en_pa),
        .mode_pa (mode_pa),
        .pass    (pass),
        .result  (result)
    );

    always #(CLOCK_PERIOD / 2) clk = ~clk;

    // Answer as a good part: CLO with EN, CHI in full mode only
    assign #(COMPARATOR_LAG) clo = en_pa;
    assign #(COMPARATOR_LAG) chi = en_pa & mode_pa;

    // Count unknown output bits in the middle of every clock
    always @(negedge clk) begin
        if (counting) begin
            clocks_counted++;
            foreach (result[bit_index]) begin
                if ($isunknown(result[bit_index])) unknown_outputs++;
            end
            if ($isunknown(en_pa)) unknown_outputs++;
            if ($isunknown(mode_pa)) unknown_outputs++;
            if ($isunknown(pass)) unknown_outputs++;
        end
    end

    // Drive the pins just after a rising edge, well away from both sampling edges
    task automatic clocks(input int count);
        repeat (count) @(posedge clk);
        #5;
    endtask

    task automatic pins(input logic test_level, input logic en_level, input logic mode_level);
        test = test_level;
        en_pin = en_level;
        mode_pin = mode_level;
    endtask

    task automatic report(input string what);
        $display("%8.1f ns  %s: EN_PA %b MODE_PA %b PASS %b RESULT %b, %0d unknown so far",
                 $realtime, what, en_pa, mode_pa, pass, result, unknown_outputs);
    endtask

    task automatic self_test(input string what);
        pins(1'b1, 1'b1, 1'b1);
        clocks(READ_CLOCKS);
        report(what);
    endtask

    initial begin
        $display("registers start unknown; TEST low for %0d clocks", RESET_CLOCKS);
        pins(1'b0, 1'b0, 1'b0);
        report("before reset");
        clocks(RESET_CLOCKS);
        counting = 1'b1;
        report("after reset");

        // Toggle EN and MODE while idle
        pins(1'b0, 1'b1, 1'b0);
        clocks(2);
        report("pass-through, back-off");
        pins(1'b0, 1'b1, 1'b1);
        clocks(2);
        report("pass-through, full");
        pins(1'b0, 1'b0, 1'b1);
        clocks(2);
        report("pass-through, disabled in full mode");
        pins(1'b0, 1'b0, 1'b0);
        clocks(2);

        // Run the self-test, then drop TEST in the BACK-OFF step
        self_test("first self-test");
        pins(1'b0, 1'b1, 1'b1);
        clocks(RESET_CLOCKS + 1);
        report("TEST low");
        pins(1'b1, 1'b1, 1'b1);
        clocks(RESET_CLOCKS + 8);
        report("TEST high, in BACK-OFF");
        pins(1'b0, 1'b1, 1'b1);
        clocks(RESET_CLOCKS + 1);
        report("TEST dropped");

        // Run once more and return to the pins
        self_test("second self-test");
        pins(1'b0, 1'b0, 1'b1);
        clocks(RESET_CLOCKS + 1);
        report("TEST low");

        $display("%0d clocks counted after reset", clocks_counted);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
