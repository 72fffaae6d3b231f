// Real-number model of the link with the calibration logic in the loop.
`timescale 1ns/1fs

module butterm_model #(
    parameter real STEP_NS = 0.005
) (
    input  logic       data,
    input  logic       clk,
    input  logic       clkb,
    input  logic       rst_n,
    input  logic       cal_req,
    input  logic [4:0] term_code,
    input  logic       matched,
    input  real        noise_v,         // input-referred, at the samplers
    // corner
    input  real        vtx,
    input  real        r_s_ohm,
    input  real        r_term_ohm      [0:31],
    input  real        flight_ns,
    input  real        rise_ns,
    input  real        tail_ns,
    input  real        preamp_gain,
    input  real        preamp_pole_ghz,
    input  real        dac_mv          [0:31],
    input  real        threshold0_mv,
    input  real        threshold1_mv,
    input  real        strim0_mv       [0:31],
    input  real        strim1_mv       [0:31],
    input  real        clk_q0_ps,
    input  real        clk_q1_ps,
    input  real        regen_ps,
    output logic       d0,
    output logic       d1,
    output logic       cal_done,
    output logic       cal_fail,
    output logic [4:0] trim,
    output logic [4:0] strim0,
    output logic [4:0] strim1,
    output real        v_rx
);

  localparam real Z0_OHM = 29.9;

  real  v_src, r_s, r_l, v_line, v_dac, v_out, v_trim0, v_trim1;
  logic cal_short;

  // TRANSMITTER AND LINE
  tx_driver_model driver (
      .data,
      .vtx,
      .r_s_ohm,
      .v_src,
      .r_s
  );

  rx_term_model #(
      .Z0_OHM(Z0_OHM)
  ) term (
      .code(term_code),
      .matched,
      .r_term_ohm,
      .r_l
  );

  line_model #(
      .STEP_NS(STEP_NS),
      .Z0_OHM (Z0_OHM)
  ) line (
      .v_src,
      .r_s,
      .r_l,
      .flight_ns,
      .rise_ns,
      .tail_ns,
      .v_rx(v_line)
  );

  // RECEIVER
  rx_trim_dac_model dac (
      .code(trim),
      .dac_mv,
      .v_dac
  );

  rx_preamp_model #(
      .STEP_NS(STEP_NS)
  ) preamp (
      .v_rx(v_line),
      .v_dac,
      .cal_short,
      .gain(preamp_gain),
      .pole_ghz(preamp_pole_ghz),
      .v_out
  );

  rx_sampler_trim_model sampler_trim0 (
      .code(strim0),
      .trim_mv(strim0_mv),
      .v_trim(v_trim0)
  );

  rx_sampler_trim_model sampler_trim1 (
      .code(strim1),
      .trim_mv(strim1_mv),
      .v_trim(v_trim1)
  );

  rx_sampler_model sampler0 (
      .clk,
      .v_out,
      .noise(noise_v),
      .gain(preamp_gain),
      .threshold_mv(threshold0_mv),
      .clk_q_ps(clk_q0_ps),
      .regen_ps,
      .v_trim(v_trim0),
      .q(d0)
  );

  rx_sampler_model sampler1 (
      .clk(clkb),
      .v_out,
      .noise(noise_v),
      .gain(preamp_gain),
      .threshold_mv(threshold1_mv),
      .clk_q_ps(clk_q1_ps),
      .regen_ps,
      .v_trim(v_trim1),
      .q(d1)
  );

  rx_cal cal (
      .clk,
      .rst_n,
      .cal_req,
      .d0,
      .d1,
      .trim,
      .strim0,
      .strim1,
      .cal_short,
      .cal_done,
      .cal_fail
  );

  // The noise term is input-referred and enters at the decisions. The
  // visible v_rx carries the same term, so an eye taken from it matches them.
  assign v_rx = v_line + noise_v;

endmodule
