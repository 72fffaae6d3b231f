// Offset trim of one sampler as the sampler-referred voltage of each code.
`timescale 1ns/1fs

module rx_sampler_trim_model (
    input  logic [4:0] code,
    input  real        trim_mv [0:31],  // sampler-referred, relative to code 16
    output real        v_trim
);

  assign v_trim = trim_mv[code] * 1e-3;

endmodule
