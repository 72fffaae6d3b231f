// Offset trim DAC as the input-referred voltage of each code.
`timescale 1ns/1fs

module rx_trim_dac_model (
    input  logic [4:0] code,
    input  real        dac_mv [0:31],  // input-referred, relative to code 16
    output real        v_dac
);

  assign v_dac = dac_mv[code] * 1e-3;

endmodule
