// Trimmed far-end termination as its resistance per side.
`timescale 1ns/1fs

module rx_term_model #(
    parameter real Z0_OHM = 29.9
) (
    input  logic [4:0] code,
    input  logic       matched,               // Z0 instead of the table
    input  real        r_term_ohm   [0:31],  // measured, per side
    output real        r_l
);

  assign r_l = matched ? Z0_OHM : r_term_ohm[code];

endmodule
