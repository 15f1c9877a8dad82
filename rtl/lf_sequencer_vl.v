// Sequencer for d_cosim on Verilator
`timescale 1ns/1ps

module lf_sequencer_vl (
    input  wire [3:0] in,
    output wire [3:0] out
);

    lf_sequencer core (
        .clk_ref(in[3]),
        .rst_n  (in[2]),
        .sleep  (in[1]),
        .rezero (in[0]),
        .hold_n (out[3]),
        .sr_on  (out[2]),
        .pump_en(out[1]),
        .ready  (out[0])
    );

endmodule
