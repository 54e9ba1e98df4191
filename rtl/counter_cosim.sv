// Counter for ngspice d_cosim (Icarus): one input vector, one output vector
`timescale 1ns / 1ps

// d_cosim lists a vector's nodes from the most significant bit down:
//   inputs  [clk rst_n en az cal conv dec]
//   outputs [azo dec_q code9 .. code0 valid range_err]
// GUARD is the counter's enable guard in clocks: 768 in the product, as in rtl/counter.sv; the
// Makefile builds a short-guard copy with -P for decks that start the bias from its operating point
module counter_cosim #(
    parameter int GUARD = 768
) (
    input  wire [6:0]  in,
    output wire [13:0] out
);

    counter #(.GUARD(GUARD)) u_counter (
        .clk       (in[6]),
        .rst_n     (in[5]),
        .en        (in[4]),
        .az        (in[3]),
        .cal       (in[2]),
        .conv      (in[1]),
        .dec       (in[0]),
        .azo       (out[13]),
        .dec_q     (out[12]),
        .code      (out[11:2]),
        .valid     (out[1]),
        .range_err (out[0])
    );

endmodule
