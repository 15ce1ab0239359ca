// birange-pa self-test sequencer

`timescale 1ns / 1ps

module bpa_seq (
    input  logic       clk,
    input  logic       test,
    input  logic       en_pin,
    input  logic       mode_pin,
    input  logic       clo,
    input  logic       chi,
    output logic       en_pa,
    output logic       mode_pa,
    output logic       pass,
    output logic [2:0] result
);

    localparam int unsigned WAIT_CLOCKS = 6;

    // IDLE is one bit away from OFF and from DONE to keep the pass-through select free of
    // glitches on entry and exit.
    typedef enum logic [2:0] {
        IDLE    = 3'd0,
        OFF     = 3'd1,
        BACKOFF = 3'd2,
        FULL    = 3'd3,
        DONE    = 3'd4
    } step_t;

    logic       test_meta, test_sync;
    logic       clo_meta, clo_sync;
    logic       chi_meta, chi_sync;
    step_t      step;
    logic [2:0] count;
    logic       step_en, step_mode;
    logic [1:0] sampled;
    logic       window_ok;
    logic       sample_now;
    logic       to_pins;

    // Synchronise the pins
    always_ff @(posedge clk) begin
        test_meta <= test;
        test_sync <= test_meta;
        clo_meta  <= clo;
        clo_sync  <= clo_meta;
        chi_meta  <= chi;
        chi_sync  <= chi_meta;
    end

    // Compare the window with this step
    always_comb begin
        case (step)
            OFF:     window_ok = !clo_sync && !chi_sync;
            BACKOFF: window_ok = clo_sync && !chi_sync;
            FULL:    window_ok = clo_sync && chi_sync;
            default: window_ok = 1'b0;
        endcase
    end

    assign sample_now = (count == 3'(WAIT_CLOCKS - 1));

    // Step through OFF, BACK-OFF and FULL
    // There is no reset pin. The synchronised TEST low clears every register of the sequence.
    always_ff @(posedge clk) begin
        if (!test_sync) begin
            step      <= IDLE;
            count     <= '0;
            step_en   <= 1'b0;
            step_mode <= 1'b0;
            sampled   <= '0;
            pass      <= 1'b0;
            result    <= '0;
        end else begin
            case (step)
                IDLE: begin
                    step      <= OFF;
                    count     <= '0;
                    step_en   <= 1'b0;
                    step_mode <= 1'b0;
                end

                OFF: begin
                    count <= count + 3'd1;
                    if (sample_now) begin
                        sampled[0] <= window_ok;
                        step        <= BACKOFF;
                        count       <= '0;
                        step_en     <= 1'b1;
                        step_mode   <= 1'b0;
                    end
                end

                BACKOFF: begin
                    count <= count + 3'd1;
                    if (sample_now) begin
                        sampled[1] <= window_ok;
                        step        <= FULL;
                        count       <= '0;
                        step_en     <= 1'b1;
                        step_mode   <= 1'b1;
                    end
                end

                FULL: begin
                    count <= count + 3'd1;
                    if (sample_now) begin
                        result    <= {window_ok, sampled};
                        pass      <= window_ok && (&sampled);
                        step      <= DONE;
                        count     <= '0;
                        step_en   <= 1'b0;
                        step_mode <= 1'b0;
                    end
                end

                default: begin
                    step      <= DONE;
                    step_en   <= 1'b0;
                    step_mode <= 1'b0;
                end
            endcase
        end
    end

    // Hand EN and MODE to the pins while TEST is low or the sequence is idle
    // The TEST pin itself selects the pins, because the registers wake in any state and are
    // cleared only by clocks. Raising TEST leaves the select high until the sequence leaves IDLE.
    assign to_pins = !test || (step == IDLE);
    assign en_pa   = to_pins ? en_pin : step_en;
    assign mode_pa = to_pins ? mode_pin : step_mode;

endmodule
