// bpa_seq pass-through from any power-up state

`timescale 1ns / 1ps

module seqwake;

    localparam real CLOCK_PERIOD = 72.338;
    localparam int  STATES = 8;

    logic       clk = 1'b0;
    logic       clock_on = 1'b0;
    logic       test = 1'b0, en_pin = 1'b0, mode_pin = 1'b0;
    logic       clo = 1'b0, chi = 1'b0;
    wire        en_pa, mode_pa, pass;
    wire  [2:0] result;

    int         cases = 0;
    int         mismatches = 0;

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

    always #(CLOCK_PERIOD / 2) if (clock_on) clk = ~clk;

    // Compare EN and MODE to the amplifier with the pins
    task automatic check(input string what, input int state, input logic woken_en);
        cases++;
        if (en_pa !== en_pin || mode_pa !== mode_pin) begin
            mismatches++;
            $display("%8.1f ns  state %0d, step_en %b woken: %s, pins EN %b MODE %b, amplifier EN %b MODE %b",
                     $realtime, state, woken_en, what, en_pin, mode_pin, en_pa, mode_pa);
        end
    endtask

    // Try every pin level
    task automatic every_pin(input string what, input int state, input logic woken_en);
        for (int levels = 0; levels < 4; levels++) begin
            en_pin = levels[0];
            mode_pin = levels[1];
            #2;
            check(what, state, woken_en);
        end
        en_pin = 1'b0;
        mode_pin = 1'b0;
    endtask

    initial begin
        $display("waking the sequencer in each of its %0d state codes with TEST, EN and MODE low", STATES);
        for (int state = 0; state < STATES; state++) begin
            for (int woken = 0; woken < 2; woken++) begin
                // Wake the registers with the clock stopped, the synchronised TEST high
                clock_on = 1'b0;
                clk = 1'b0;
                #10;
                // bit by bit, so that the codes outside the enumeration can be set too
                for (int bit_index = 0; bit_index < 3; bit_index++) seq.step[bit_index] = state[bit_index];
                seq.count = 3'd0;
                seq.step_en = woken[0];
                seq.step_mode = woken[0];
                seq.test_meta = 1'b1;
                seq.test_sync = 1'b1;
                #1;
                every_pin("no clock", state, woken[0]);

                // Start the clock and look again in each of the first clocks
                clock_on = 1'b1;
                repeat (4) begin
                    @(posedge clk);
                    #5;
                    every_pin("clock running", state, woken[0]);
                end
            end
        end
        $display("%0d cases", cases);
        $display("wake_mismatches = %0d", mismatches);
        $finish;
    end

endmodule
