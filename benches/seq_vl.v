// bpa_seq for Verilator co-simulation

`timescale 1ns / 1ps

// vlnggen connects ports in the order that Verilator lists them, so every pin is packed into
// one input vector and one output vector. Bit 5 is the first node of each list in the deck.
module seq_vl (
    input  wire [5:0] pins_in,
    output wire [5:0] pins_out
);

    bpa_seq seq (
        .clk     (pins_in[5]),
        .test    (pins_in[4]),
        .en_pin  (pins_in[3]),
        .mode_pin(pins_in[2]),
        .clo     (pins_in[1]),
        .chi     (pins_in[0]),
        .en_pa   (pins_out[5]),
        .mode_pa (pins_out[4]),
        .pass    (pins_out[3]),
        .result  (pins_out[2:0])
    );

endmodule
