// Sequencer for d_cosim on Verilator
`timescale 1ns/1ps

module lf_sequencer_vl (
    input  wire [2:0] in,
    output wire [3:0] out
);

    lf_sequencer core (
        .clk_ref(in[2]),
        .rst_n  (in[1]),
        .sleep  (in[0]),
        .hold_n (out[3]),
        .sr_on  (out[2]),
        .pump_en(out[1]),
        .ready  (out[0])
    );

endmodule
