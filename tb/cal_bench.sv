// Self-checking testbench of rx_cal around the model receiver.
`timescale 1ns/1fs

module cal_bench;

  import model_params::*;

  localparam real STEP_NS = 0.005;
  localparam real CLK_NS = 2.0;
  localparam real LINE_V = 25e-3;  // at the preamp input, so a search that sees it ends at code 0
  localparam int TIMEOUT_CYCLES = 1000;

  // rx_cal schedule
  localparam int STEP_CYCLES = 4;
  localparam int SETTLE_STEPS = 4;
  localparam int BIT_STEPS = 4;
  localparam int SEARCH_BITS = 10;
  localparam int CAPTURE_EDGES = 6;  // from the clk edge that samples d to the step that reads it
  localparam real CALIBRATION_NS = (SETTLE_STEPS + BIT_STEPS * SEARCH_BITS) * STEP_CYCLES * CLK_NS;

  logic clk = 1'b0, clkb = 1'b1, rst_n = 1'b1, cal_req = 1'b0;
  logic sampled0, sampled1, d0, d1;
  logic [4:0] trim, trim_seen;
  logic cal_short, cal_done;

  real gain, pole_ghz, clk_q0_ps, clk_q1_ps, regen_ps;
  real threshold0_mv = 0.0, threshold1_mv = 0.0;
  real dac_mv[0:31], example_dac_mv[0:31];
  real v_line = LINE_V, no_noise = 0.0, v_dac, v_out;

  always #(CLK_NS / 2) begin
    clk  = ~clk;
    clkb = ~clkb;
  end

  // DEVICE AND MODEL RECEIVER
  rx_cal dut (
      .clk,
      .rst_n,
      .cal_req,
      .d0,
      .d1,
      .trim,
      .cal_short,
      .cal_done
  );

  rx_trim_dac_model dac (
      .code(trim_seen),
      .dac_mv,
      .v_dac
  );

  rx_preamp_model #(
      .STEP_NS(STEP_NS)
  ) preamp (
      .v_rx(v_line),
      .v_dac,
      .cal_short,
      .gain,
      .pole_ghz,
      .v_out
  );

  rx_sampler_model sampler0 (
      .clk,
      .v_out,
      .noise(no_noise),
      .gain,
      .threshold_mv(threshold0_mv),
      .clk_q_ps(clk_q0_ps),
      .regen_ps,
      .q(sampled0)
  );

  rx_sampler_model sampler1 (
      .clk(clkb),
      .v_out,
      .noise(no_noise),
      .gain,
      .threshold_mv(threshold1_mv),
      .clk_q_ps(clk_q1_ps),
      .regen_ps,
      .q(sampled1)
  );

  // SLOW DAC
  // The DAC can see the trim code lag_cycles clk cycles late.
  int lag_cycles = 0;
  logic [4:0] trim_history[0:7];

  always @(posedge clk) begin
    for (int i = 7; i > 0; i--) trim_history[i] <= trim_history[i-1];
    trim_history[0] <= trim;
  end

  assign trim_seen = lag_cycles == 0 ? trim : trim_history[lag_cycles-1];

  // UPSET DECISIONS
  // Both sampler outputs are inverted for four clk cycles in every bit of
  // both searches. The window is placed from the clk edge on which cal_short
  // rose: step k of bit b acts on edge 4 * (5 + 4b + k) and reads the d input
  // as the synchroniser took it CAPTURE_EDGES earlier, which the window holds
  // in its second cycle.
  int upset_step = -1;  // none
  int edges_since_short = 0;
  logic upset = 1'b0;

  always @(posedge cal_short) edges_since_short = 0;

  always @(posedge clk) begin
    int position;
    edges_since_short++;
    position = edges_since_short + 2 + CAPTURE_EDGES - (SETTLE_STEPS + 1) * STEP_CYCLES;
    upset <= upset_step >= 0 && cal_short && position >= 0 &&
        (position % (BIT_STEPS * STEP_CYCLES)) / STEP_CYCLES == upset_step;
  end

  assign d0 = sampled0 ^ upset;
  assign d1 = sampled1 ^ upset;

  // SEARCH CODES
  // The d1 search code as it stands on the step that loads the mean, as the
  // co-simulation shell of rx_cal takes it.
  logic [4:0] code1;

  always @(posedge clk or negedge rst_n)
    if (!rst_n) code1 <= '0;
    else if (dut.step && dut.second && dut.slot == 3'(dut.LAST_SLOT) && dut.trial[0]) code1 <= dut.kept;

  // CHECKS
  int checks = 0, failures = 0;
  string case_name = "reset";

  task automatic check(input bit ok, input string what);
    checks++;
    if (ok) $display("PASS %s: %s", case_name, what);
    else begin
      failures++;
      $display("FAIL %s: %s (t = %.1f ns, trim %0d, cal_short %b, cal_done %b)", case_name, what, $realtime, trim,
               cal_short, cal_done);
    end
  endtask

  // Icarus gives $isunknown of a concatenation as 1, so the reduction is used.
  function automatic bit outputs_known();
    return (^{trim, cal_short, cal_done}) !== 1'bx;
  endfunction

  // HANDSHAKE MONITORS
  // A done that rises sooner than a whole calibration after the request is stale.
  realtime request_time;

  always @(posedge cal_req) request_time = $realtime;

  always @(posedge cal_done) check($realtime - request_time >= CALIBRATION_NS, "cal_done only after a whole calibration");

  always @(negedge cal_done) if (rst_n === 1'b1) check(!cal_req, "cal_done falls only after cal_req falls");

  // REFERENCES
  // One sampler's search with no noise: from the MSB, a trial bit stays when
  // its code decides 0.
  function automatic int single_search(input real threshold_mv);
    int code = 0;
    for (int position = 4; position >= 0; position--)
      if (!(dac_mv[code|(1<<position)] > threshold_mv)) code = code | (1 << position);
    return code;
  endfunction

  // Code at which the DAC reaches a level, interpolated between codes.
  function automatic real code_at(input real level_mv);
    if (level_mv <= dac_mv[0]) return 0.0;
    for (int c = 0; c < 31; c++)
      if (level_mv < dac_mv[c+1]) return c + (level_mv - dac_mv[c]) / (dac_mv[c+1] - dac_mv[c]);
    return 31.0;
  endfunction

  function automatic bit inside_range(input real level_mv);
    return level_mv >= dac_mv[0] && level_mv <= dac_mv[31];
  endfunction

  // DAC TABLES
  task automatic use_example_dac();
    for (int c = 0; c < 32; c++) dac_mv[c] = example_dac_mv[c];
  endtask

  // step_mv a code, bow_mv times the square of the distance from code 16
  task automatic use_dac(input real step_mv, input real bow_mv);
    for (int c = 0; c < 32; c++) dac_mv[c] = step_mv * (c - 16) + bow_mv * (c - 16) * (c - 16);
  endtask

  // CALIBRATION
  task automatic await_done();
    fork
      @(posedge cal_done);
      repeat (TIMEOUT_CYCLES) @(posedge clk);
    join_any
    disable fork;
    check(cal_done, $sformatf("cal_done within %0d clk cycles", TIMEOUT_CYCLES));
  endtask

  // Requests a calibration, waits for cal_done and completes the handshake.
  task automatic calibrate(output real duration_ns);
    realtime start;
    check(!cal_done, "cal_done low before the request");
    @(negedge clk) cal_req = 1'b1;
    start = $realtime;
    await_done();
    duration_ns = $realtime - start;
    check(!cal_short, "cal_short released with cal_done");
    repeat (16) @(negedge clk);
    check(cal_done, "cal_done held while cal_req is high");
    cal_req = 1'b0;
    repeat (16) @(negedge clk);
    check(!cal_done, "cal_done low after cal_req falls");
  endtask

  // Calibrates with the two samplers' thresholds (input-referred, mV) and
  // checks both searches and the mean. The midpoint holds only when both
  // thresholds lie within the DAC's range.
  task automatic run_case(input string name, input real t0, input real t1);
    real duration_ns, midpoint;
    int expected0, expected1;

    case_name = name;
    threshold0_mv = t0;
    threshold1_mv = t1;
    calibrate(duration_ns);

    expected0 = single_search(t0);
    expected1 = single_search(t1);
    midpoint = code_at((t0 + t1) / 2.0);
    check(dut.code0 == expected0, $sformatf("d0 search ends at code %0d", expected0));
    check(code1 == expected1, $sformatf("d1 search ends at code %0d", expected1));
    check(trim == (expected0 + expected1 + 1) >> 1, "trim is the rounded mean of the two searches");
    if (inside_range(t0) && inside_range(t1))
      check(trim >= midpoint - 1.0 && trim <= midpoint + 1.0, "trim within one code of the midpoint");
    $display("%s: thresholds %.2f and %.2f mV, searches %0d and %0d, trim %0d (midpoint %.2f), %.0f ns", name, t0, t1,
             dut.code0, code1, trim, midpoint, duration_ns);
  endtask

  logic [4:0] no_lag_code, first_code;
  real offset_mv;

  initial begin
    // EXAMPLE RECEIVER
    string params_path;
    if (!$value$plusargs("params=%s", params_path)) $fatal(1, "+params=FILE is required");
    load(params_path);
    gain = get("preamp_gain");
    pole_ghz = get("preamp_pole_ghz");
    clk_q0_ps = get("clk_q0_ps");
    clk_q1_ps = get("clk_q1_ps");
    regen_ps = get("regen_ps");
    for (int c = 0; c < 32; c++) example_dac_mv[c] = get($sformatf("dac_mv_%0d", c));
    use_example_dac();

    // RESET VALUES
    // Asserted between clk edges to show the asynchronous assertion.
    #0.2 rst_n = 1'b0;
    #0.3;
    check(outputs_known() && trim == 16 && !cal_short && !cal_done, "values in reset");
    repeat (5) @(negedge clk);
    rst_n = 1'b1;
    repeat (8) @(negedge clk);
    check(outputs_known() && trim == 16 && !cal_short && !cal_done, "values after reset release");

    // WHOLE TRIM RANGE
    // Thresholds half way between codes of the example DAC, from below code 0
    // to above code 31.
    for (int i = 0; i <= 16; i++) begin
      offset_mv = -18.15 + 2.2 * i;
      run_case($sformatf("equal offsets %.2f mV", offset_mv), offset_mv, offset_mv);
    end
    for (int i = 0; i <= 16; i++) begin
      offset_mv = -18.15 + 2.2 * i;
      if (i % 2 == 0) run_case($sformatf("offsets 8.8 mV apart about %.2f mV", offset_mv), offset_mv - 4.4, offset_mv + 4.4);
      else run_case($sformatf("offsets 8.8 mV apart about %.2f mV, swapped", offset_mv), offset_mv + 4.4, offset_mv - 4.4);
    end

    // THRESHOLDS APART, BOTH ORDERS
    run_case("6 mV apart", -3.4, 2.6);
    run_case("6 mV apart, swapped", 2.6, -3.4);
    run_case("30 mV apart", -15.2, 14.8);
    run_case("30 mV apart, swapped", 14.8, -15.2);
    run_case("6 mV apart, offset", 2.6, 8.6);

    // OTHER DAC TABLES
    use_dac(0.8, 0.0);
    run_case("6 mV apart, 0.8 mV DAC", -3.3, 2.7);
    run_case("6 mV apart, 0.8 mV DAC, swapped", 2.7, -3.3);
    use_dac(1.1, 0.02);
    run_case("12 mV apart, bowed DAC", -7.4, 4.6);
    run_case("12 mV apart, bowed DAC, swapped", 4.6, -7.4);
    use_example_dac();

    // LAGGING DAC
    run_case("no lag", -7.4, 4.6);
    no_lag_code = trim;
    lag_cycles = 2;
    run_case("two-cycle lag", -7.4, 4.6);
    check(trim == no_lag_code, "two-cycle lag gives the code found with no lag");
    lag_cycles = 0;

    // SINGLE UPSET DECISIONS
    for (int step_index = 0; step_index < BIT_STEPS; step_index++) begin
      upset_step = step_index;
      run_case($sformatf("upset in step %0d of every bit", step_index), -7.4, 4.6);
      check(trim == no_lag_code, "majority gives the code found with no upset");
    end
    upset_step = -1;

    // BACK-TO-BACK CALIBRATIONS
    // The second request follows the first handshake at once. It must start
    // from cal_done low and show no stale done.
    run_case("back to back, first", 9.3, 11.3);
    first_code = trim;
    case_name = "back to back, second";
    threshold0_mv = -6.2;
    threshold1_mv = -4.1;
    @(negedge clk) cal_req = 1'b1;
    repeat (24) @(negedge clk);
    check(cal_short && !cal_done, "second calibration running with cal_done low");
    await_done();
    check(trim == (single_search(-6.2) + single_search(-4.1) + 1) >> 1, "second calibration result");
    check(trim != first_code, "second result differs from the first");
    repeat (16) @(negedge clk);
    check(cal_done, "cal_done held while cal_req is high");
    cal_req = 1'b0;
    repeat (16) @(negedge clk);
    check(!cal_done, "second handshake completes");

    // RESET DURING A SEARCH
    case_name = "reset during a search";
    threshold0_mv = -7.4;
    threshold1_mv = 4.6;
    @(negedge clk) cal_req = 1'b1;
    repeat (60) @(negedge clk);
    check(cal_short && edges_since_short >= (SETTLE_STEPS + 1) * STEP_CYCLES, "search under way before reset");
    #0.3 rst_n = 1'b0;
    #0.1;
    check(outputs_known() && trim == 16 && !cal_short && !cal_done, "asynchronous reset mid-calibration");
    cal_req = 1'b0;
    repeat (4) @(negedge clk);
    rst_n = 1'b1;
    repeat (40) @(negedge clk);
    check(outputs_known() && trim == 16 && !cal_short && !cal_done, "idle after reset with cal_req low");
    run_case("calibration after the reset", -7.4, 4.6);
    check(trim == no_lag_code, "calibration after the reset gives the code found before");

    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $finish;
  end

endmodule
