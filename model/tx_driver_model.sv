// Voltage-mode driver as an ideal differential source behind its output resistance.
`timescale 1ns/1fs

module tx_driver_model (
    input  logic data,
    input  real  vtx,      // V
    input  real  r_s_ohm,  // measured, per side
    output real  v_src,    // open circuit, differential
    output real  r_s       // ohm per side, as the line sees it
);

  assign v_src = data ? vtx : -vtx;
  assign r_s = r_s_ohm;

endmodule
