// 15 mm line as a delayed step with a linear front and an RC tail.
`timescale 1ns/1fs

module line_model #(
    parameter real STEP_NS  = 0.005,
    parameter real Z0_OHM   = 29.9,
    parameter real LINE_OHM = 103.4,        // series, whole length, per side
    parameter real LOSS     = $exp(-1.73)
) (
    input  real v_src,
    input  real r_s,
    input  real r_l,
    input  real flight_ns,
    input  real rise_ns,
    input  real tail_ns,
    output real v_rx
);

  real a1, a_inf;
  real v_delayed, v_late, v_front, v_tail;
  real tail_weight;
  real ramp_ns;

  // FIRST ARRIVAL AND SETTLED LEVEL
  assign a1 = 2.0 * Z0_OHM * r_l * LOSS / ((r_s + Z0_OHM) * (r_l + Z0_OHM));
  assign a_inf = r_l / (r_s + LINE_OHM + r_l);

  // FLIGHT
  // Transport delay: every change of the source is replayed flight_ns later,
  // however close the changes are.
  initial
    forever begin
      v_delayed <= #(flight_ns) v_src;
      v_late <= #(flight_ns + ramp_ns) v_src;
      @(v_src);
    end

  // FRONT
  // A linear ramp over rise_ns: a1 times the mean of the delayed source over
  // the last rise_ns, kept as a running sum of what enters and what leaves.
  // The ramp is rounded to whole steps, so that each change of the source adds
  // exactly a1 times its size wherever it falls between two steps.
  assign ramp_ns = STEP_NS * $floor(rise_ns / STEP_NS + 0.5);
  initial begin
    v_delayed = 0.0;
    v_late = 0.0;
    v_front = 0.0;
    v_tail = 0.0;
  end

  always #(STEP_NS) v_front <= v_front + a1 * (v_delayed - v_late) * STEP_NS / ramp_ns;

  // TAIL
  assign tail_weight = 1.0 - $exp(-STEP_NS / tail_ns);

  always #(STEP_NS) v_tail <= v_tail + ((a_inf - a1) * v_delayed - v_tail) * tail_weight;

  assign v_rx = v_front + v_tail;

endmodule
