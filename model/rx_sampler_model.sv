// StrongARM sampler with an SR latch, deciding on the rising edge of its clock.
`timescale 1ns/1fs

module rx_sampler_model (
    input  logic clk,
    input  real  v_out,         // preamp output
    input  real  noise,         // input-referred, V
    input  real  gain,          // of the preamp
    input  real  threshold_mv,  // input-referred, with every trim at code 16
    input  real  clk_q_ps,      // at 10 mV at the sampler input
    input  real  regen_ps,
    input  real  v_trim = 0.0,  // own offset trim, sampler-referred, V
    output logic q
);

  localparam real CLK_Q_LIMIT_PS = 1900.0;

  logic decision;
  real  clk_q_now_ps;
  event decided;

  initial q = 1'b0;

  // q is scheduled with a transport delay, so no pending change is cancelled.
  // The 1.9 ns limit keeps each change ahead of the next decision.
  always @(posedge clk) begin
    real v_in, delta;

    v_in = v_out / gain + noise;
    delta = gain * (v_in - threshold_mv * 1e-3) + v_trim;
    decision = delta > 0.0;

    clk_q_now_ps = CLK_Q_LIMIT_PS;
    if (delta != 0.0) clk_q_now_ps = clk_q_ps + regen_ps * $ln(10e-3 / (delta > 0.0 ? delta : -delta));
    if (clk_q_now_ps > CLK_Q_LIMIT_PS) clk_q_now_ps = CLK_Q_LIMIT_PS;

    q <= #(clk_q_now_ps * 1e-3) decision;
    ->decided;
  end

endmodule
