// Preamplifier with one pole, its input shorted during calibration.
`timescale 1ns/1fs

module rx_preamp_model #(
    parameter real STEP_NS = 0.005
) (
    input  real  v_rx,
    input  real  v_dac,      // trim, input-referred
    input  logic cal_short,
    input  real  gain,
    input  real  pole_ghz,
    output real  v_out
);

  localparam real PI = 3.141592653589793;

  real v_sel, weight;

  assign v_sel = cal_short ? 0.0 : v_rx;
  assign weight = 1.0 - $exp(-STEP_NS * 2.0 * PI * pole_ghz);

  always #(STEP_NS) v_out <= v_out + (gain * (v_sel + v_dac) - v_out) * weight;

endmodule
