// Self-checking testbench of rx_cal around the model receiver.
`timescale 1ns/1fs

module cal_bench;

  import model_params::*;

  localparam real STEP_NS = 0.005;
  localparam real CLK_NS = 2.0;
  localparam real LINE_V = 25e-3;  // at the preamp input, so a search that sees it ends at code 0
  localparam int TIMEOUT_CYCLES = 1000;

  // RX_CAL SCHEDULE
  // In clk edges from the step edge on which cal_short rises. A bit takes two
  // steps, and its three votes are the samples that the first synchroniser
  // flop takes two, three and four edges after the edge that set the bit's
  // code. They hold the d0 decisions of one, two and three clk periods after
  // the code and the d1 decisions of 3, 5 and 7 ns. The code thus has one clk
  // period (2 ns) to settle at the preamp output before the first counted d0
  // decision. The allowed lag below gives half of it to the trim path and the
  // other half to the preamp.
  localparam int STEP_CYCLES = 4;
  localparam int SETTLE_STEPS = 4;
  localparam int BIT_STEPS = 2;
  localparam int BIT_EDGES = BIT_STEPS * STEP_CYCLES;
  localparam int SEARCH_BITS = 15;  // d0 search, d1 search, both sampler trims
  localparam int SEARCH_EDGE = SETTLE_STEPS * STEP_CYCLES;  // the first bit of the d0 search
  localparam int FIRST_VOTE = 2;  // sample edges after the code edge
  localparam int VOTES = 3;
  localparam real ALLOWED_LAG_NS = 1.0;
  localparam real CALIBRATION_NS = (SETTLE_STEPS + BIT_STEPS * SEARCH_BITS) * STEP_CYCLES * CLK_NS;
  localparam real CHECK_NS = BIT_EDGES * CLK_NS;  // the vote at an end code
  localparam real REQUEST_NS = 15.0;  // from a change of cal_req on a falling clk edge to the step edge that sees it
  localparam int REQUEST_CYCLES = 8;  // whole clk cycles that cover REQUEST_NS

  // An edge in each phase, in the second step of a bit, except in the extra
  // vote at an end code. That phase is a single bit, and a request that falls
  // in its second step is seen only after cal_done, so its edge is in the
  // first step.
  localparam int SETTLE_EDGE = 8;
  localparam int PREAMP0_EDGE = SEARCH_EDGE + 2 * BIT_EDGES + STEP_CYCLES;
  localparam int PREAMP1_EDGE = PREAMP0_EDGE + 5 * BIT_EDGES;
  localparam int SAMPLERS_EDGE = PREAMP1_EDGE + 5 * BIT_EDGES;
  localparam int CHECK_EDGE = SEARCH_EDGE + SEARCH_BITS * BIT_EDGES;

  logic clk = 1'b0, clkb = 1'b1, rst_n = 1'b1, cal_req = 1'b0;
  logic sampled0, sampled1, d0, d1;
  logic [4:0] trim, strim0, strim1, trim_seen, strim0_seen, strim1_seen;
  logic cal_short, cal_done, cal_fail;

  real gain, pole_ghz, clk_q0_ps, clk_q1_ps, regen_ps;
  real threshold0_mv = 0.0, threshold1_mv = 0.0;
  real dac_mv[0:31], example_dac_mv[0:31], strim0_mv[0:31], strim1_mv[0:31];
  real v_line = LINE_V, no_noise = 0.0, v_dac, v_out, v_out0, v_out1;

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
      .strim0,
      .strim1,
      .cal_short,
      .cal_done,
      .cal_fail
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

  // SAMPLER TRIMS
  // Each sampler trim adds its own input-referred shift to the preamp output
  // that its sampler sees. The tables are set by each case.
  assign v_out0 = v_out + gain * strim0_mv[strim0_seen] * 1e-3;
  assign v_out1 = v_out + gain * strim1_mv[strim1_seen] * 1e-3;

  rx_sampler_model sampler0 (
      .clk,
      .v_out(v_out0),
      .noise(no_noise),
      .gain,
      .threshold_mv(threshold0_mv),
      .clk_q_ps(clk_q0_ps),
      .regen_ps,
      .q(sampled0)
  );

  rx_sampler_model sampler1 (
      .clk(clkb),
      .v_out(v_out1),
      .noise(no_noise),
      .gain,
      .threshold_mv(threshold1_mv),
      .clk_q_ps(clk_q1_ps),
      .regen_ps,
      .q(sampled1)
  );

  // LAGGING CODES
  // The DAC and both sampler trims can see the codes lag_ns late. A case that
  // does not set its own lag runs at default_lag_ns (+lag_ns=, 0 if not given).
  real lag_ns = 0.0, default_lag_ns = 0.0;
  logic [14:0] codes_late;

  always @(trim, strim0, strim1) codes_late <= #(lag_ns) {trim, strim0, strim1};

  assign {trim_seen, strim0_seen, strim1_seen} = lag_ns == 0.0 ? {trim, strim0, strim1} : codes_late;

  // UPSETS AND STUCK SAMPLERS
  // With upset_edge set, both sampler outputs are inverted for one clk period
  // in every bit of every search, centred on the sample that many edges after
  // the bit's code edge. FIRST_VOTE to FIRST_VOTE + 2 are the counted samples.
  int upset_edge = -1;  // none, or 0 to BIT_EDGES - 1
  int stuck0 = -1, stuck1 = -1;  // none, or the level a sampler is stuck at
  int edges_since_short = 0;
  logic upset = 1'b0;

  assign d0 = stuck0 >= 0 ? stuck0[0] : sampled0 ^ upset;
  assign d1 = stuck1 >= 0 ? stuck1[0] : sampled1 ^ upset;

  always @(posedge cal_short) edges_since_short = 0;

  always @(negedge clk) begin
    int position;
    position = edges_since_short + 1 - SEARCH_EDGE;  // the coming edge
    upset = upset_edge >= 0 && cal_short && position >= 0 && position % BIT_EDGES == upset_edge;
  end

  // VOTE MONITOR
  // Every sample that a search counts is compared with the decision that the
  // sampler takes at the codes on rx_cal's outputs once they have settled. A
  // late code shows as a stale vote even when the majority hides it.
  int stale_votes = 0;
  bit stale_expected = 0;  // set by the cases whose lag is one clk period or more

  function automatic int counted_sampler(input int position);
    int bit_index = position / BIT_EDGES;
    int offset = position % BIT_EDGES;
    if (offset < FIRST_VOTE || offset >= FIRST_VOTE + VOTES) return -1;
    if (bit_index < 5) return 0;
    if (bit_index < 10) return 1;
    return 2;  // both
  endfunction

  always @(posedge clk) begin
    int position, counted;
    edges_since_short++;
    position = edges_since_short - SEARCH_EDGE;
    if (cal_short && position >= 0) begin
      counted = counted_sampler(position);
      if ((counted == 0 || counted == 2) && sampled0 !== settled(0, trim, strim0)) stale_votes++;
      if ((counted == 1 || counted == 2) && sampled1 !== settled(1, trim, strim1)) stale_votes++;
    end
  end

  // SEARCH CODES
  // The d1 search code as it stands on the step that loads the mean, as the
  // co-simulation shell of rx_cal takes it.
  logic [4:0] code1;

  always @(posedge clk or negedge rst_n)
    if (!rst_n) code1 <= '0;
    else if (dut.step_preamp && dut.state == dut.PREAMP1 && dut.slot == dut.VOTE_LAST && dut.last_bit)
      code1 <= dut.kept;

  // CHECKS
  int checks = 0, failures = 0, calibrations = 0;
  string case_name = "reset";

  task automatic check(input bit ok, input string what);
    checks++;
    if (ok) $display("PASS %s: %s", case_name, what);
    else begin
      failures++;
      $display("FAIL %s: %s (t = %.1f ns, trim %0d, strim %0d and %0d, cal_short %b, cal_done %b, cal_fail %b)",
               case_name, what, $realtime, trim, strim0, strim1, cal_short, cal_done, cal_fail);
    end
  endtask

  // Icarus gives $isunknown of a concatenation as 1, so the reduction is used.
  function automatic bit outputs_known();
    return (^{trim, strim0, strim1, cal_short, cal_done, cal_fail}) !== 1'bx;
  endfunction

  function automatic bit at_reset_values();
    return trim == 16 && strim0 == 16 && strim1 == 16 && !cal_short && !cal_done && !cal_fail;
  endfunction

  // HANDSHAKE MONITORS
  // A done that rises sooner than a whole calibration after the request is stale.
  realtime request_time;

  always @(posedge cal_req) request_time = $realtime;

  always @(posedge cal_done) check($realtime - request_time >= CALIBRATION_NS, "cal_done only after a whole calibration");

  always @(negedge cal_done) if (rst_n === 1'b1) check(!cal_req, "cal_done falls only after cal_req falls");

  always @(posedge cal_fail) begin
    #0.1;
    check(cal_done, "cal_fail rises only with cal_done");
  end

  always @(negedge cal_done) begin
    #0.1;
    check(!cal_fail, "cal_fail falls with cal_done");
  end

  // REFERENCES
  // A sampler decides 1 when the codes' input-referred shift exceeds its
  // threshold. From the MSB, a trial bit stays when its code decides 0.
  function automatic bit settled(input int sampler, input int trim_code, input int strim_code);
    if (sampler == 0) return dac_mv[trim_code] + strim0_mv[strim_code] > threshold0_mv;
    return dac_mv[trim_code] + strim1_mv[strim_code] > threshold1_mv;
  endfunction

  function automatic bit decides(input int sampler, input int trim_code, input int strim_code);
    int stuck;
    stuck = sampler == 0 ? stuck0 : stuck1;
    if (stuck >= 0) return stuck[0];
    return settled(sampler, trim_code, strim_code);
  endfunction

  function automatic int preamp_search(input int sampler);
    int code = 0;
    for (int position = 4; position >= 0; position--)
      if (!decides(sampler, code | (1 << position), 16)) code = code | (1 << position);
    return code;
  endfunction

  function automatic int sampler_search(input int sampler, input int trim_code);
    int code = 0;
    for (int position = 4; position >= 0; position--)
      if (!decides(sampler, trim_code, code | (1 << position))) code = code | (1 << position);
    return code;
  endfunction

  function automatic bit at_end(input int code);
    return code == 0 || code == 31;
  endfunction

  function automatic bit outward(input int sampler, input int trim_code, input int strim_code);
    bit decision = decides(sampler, trim_code, strim_code);
    return (strim_code == 0 && decision) || (strim_code == 31 && !decision);
  endfunction

  typedef struct packed {
    logic [4:0] code0, code1, trim, strim0, strim1;
    logic check, fail;
  } result_t;

  function automatic result_t reference();
    result_t r;
    r.code0 = 5'(preamp_search(0));
    r.code1 = 5'(preamp_search(1));
    r.trim = 5'((r.code0 + r.code1 + 1) >> 1);
    r.strim0 = 5'(sampler_search(0, r.trim));
    r.strim1 = 5'(sampler_search(1, r.trim));
    r.check = at_end(r.strim0) || at_end(r.strim1);
    r.fail = outward(0, r.trim, r.strim0) || outward(1, r.trim, r.strim1);
    return r;
  endfunction

  // input-referred offset left at a sampler, and the step above its code
  function automatic real residual_mv(input int sampler);
    if (sampler == 0) return dac_mv[trim] + strim0_mv[strim0] - threshold0_mv;
    return dac_mv[trim] + strim1_mv[strim1] - threshold1_mv;
  endfunction

  function automatic real step_above_mv(input int sampler);
    int code = sampler == 0 ? strim0 : strim1;
    if (code == 31) return 0.0;
    if (sampler == 0) return strim0_mv[code+1] - strim0_mv[code];
    return strim1_mv[code+1] - strim1_mv[code];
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

  // DAC AND SAMPLER TRIM TABLES
  task automatic use_example_dac();
    for (int c = 0; c < 32; c++) dac_mv[c] = example_dac_mv[c];
  endtask

  // step_mv a code, bow_mv times the square of the distance from code 16
  task automatic use_dac(input real step_mv, input real bow_mv);
    for (int c = 0; c < 32; c++) dac_mv[c] = step_mv * (c - 16) + bow_mv * (c - 16) * (c - 16);
  endtask

  task automatic use_strim(input int sampler, input real step_mv, input real bow_mv);
    for (int c = 0; c < 32; c++)
      if (sampler == 0) strim0_mv[c] = step_mv * (c - 16) + bow_mv * (c - 16) * (c - 16);
      else strim1_mv[c] = step_mv * (c - 16) + bow_mv * (c - 16) * (c - 16);
  endtask

  task automatic use_default_strims();
    use_strim(0, 0.853, 0.0);
    use_strim(1, 0.917, 0.0);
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

  // No cal_done over a number of clk cycles.
  task automatic expect_no_done(input int cycles, input string what);
    bit seen = 0;
    fork
      begin
        @(posedge cal_done);
        seen = 1;
      end
      repeat (cycles) @(posedge clk);
    join_any
    disable fork;
    check(!seen && !cal_done && !cal_fail, what);
  endtask

  task automatic request(output realtime start);
    stale_votes = 0;
    @(negedge clk) cal_req = 1'b1;
    start = $realtime;
  endtask

  // Waits for cal_done after a request and completes the handshake.
  task automatic complete(input realtime start, output real duration_ns, output bit fail);
    await_done();
    duration_ns = $realtime - start;
    #0.1 fail = cal_fail;
    check(!cal_short, "cal_short released with cal_done");
    repeat (16) @(negedge clk);
    check(cal_done && cal_fail == fail, "cal_done and cal_fail held while cal_req is high");
    cal_req = 1'b0;
    repeat (16) @(negedge clk);
    check(!cal_done && !cal_fail, "cal_done and cal_fail low after cal_req falls");
  endtask

  task automatic calibrate(output real duration_ns, output bit fail);
    realtime start;
    check(!cal_done && !cal_fail, "cal_done and cal_fail low before the request");
    request(start);
    complete(start, duration_ns, fail);
  endtask

  // Checks a finished calibration against the references.
  task automatic check_result(input real duration_ns, input bit fail);
    result_t expected;
    real length_ns, residual0, residual1;

    calibrations++;
    expected = reference();
    check(dut.code0 == expected.code0, $sformatf("d0 search ends at code %0d", expected.code0));
    check(code1 == expected.code1, $sformatf("d1 search ends at code %0d", expected.code1));
    check(trim == expected.trim, $sformatf("trim is the rounded mean of the two searches, %0d", expected.trim));
    check(strim0 == expected.strim0, $sformatf("strim0 ends at code %0d", expected.strim0));
    check(strim1 == expected.strim1, $sformatf("strim1 ends at code %0d", expected.strim1));
    check(fail == expected.fail, $sformatf("cal_fail is %b", expected.fail));

    length_ns = CALIBRATION_NS + (expected.check ? CHECK_NS : 0.0);
    check(duration_ns >= length_ns && duration_ns <= length_ns + REQUEST_NS,
          $sformatf("cal_done %.0f ns after cal_req, within %.0f to %.0f", duration_ns, length_ns, length_ns + REQUEST_NS));

    if (!stale_expected) check(stale_votes == 0, "every counted vote is right");

    residual0 = residual_mv(0);
    residual1 = residual_mv(1);
    if (stuck0 < 0 && !outward(0, trim, strim0))
      check(residual0 <= 0.0 && residual0 > -step_above_mv(0), "sampler 0 left within one trim step below its threshold");
    if (stuck1 < 0 && !outward(1, trim, strim1))
      check(residual1 <= 0.0 && residual1 > -step_above_mv(1), "sampler 1 left within one trim step below its threshold");

    $display("%s: thresholds %.2f and %.2f mV, searches %0d and %0d, trim %0d, strims %0d and %0d, residuals %.3f and %.3f mV, cal_fail %b, %.0f ns",
             case_name, threshold0_mv, threshold1_mv, dut.code0, code1, trim, strim0, strim1, residual0, residual1, fail,
             duration_ns);
  endtask

  // Calibrates with the two samplers' thresholds (input-referred, mV). The
  // preamp midpoint holds only when both thresholds lie within the DAC's range.
  bit last_fail;  // cal_fail of the last case

  task automatic run_case(input string name, input real t0, input real t1);
    real duration_ns, midpoint;

    case_name = name;
    threshold0_mv = t0;
    threshold1_mv = t1;
    calibrate(duration_ns, last_fail);
    check_result(duration_ns, last_fail);
    midpoint = code_at((t0 + t1) / 2.0);
    if (inside_range(t0) && inside_range(t1) && stuck0 < 0 && stuck1 < 0)
      check(trim >= midpoint - 1.0 && trim <= midpoint + 1.0, "trim within one code of the midpoint");
  endtask

  // Sets one sampler trim's step so that the correction its sampler needs
  // after the preamp searches falls at a fractional code, then calibrates.
  task automatic run_end_case(input string name, input int sampler, input real t0, input real t1, input real code);
    result_t expected;
    real needed_mv;

    threshold0_mv = t0;
    threshold1_mv = t1;
    use_default_strims();
    expected = reference();
    needed_mv = (sampler == 0 ? t0 : t1) - dac_mv[expected.trim];
    use_strim(sampler, needed_mv / (code - 16.0), 0.0);
    run_case(name, t0, t1);
  endtask

  // Starts a calibration and drops cal_req at an edge after cal_short rises,
  // in the phase that rx_cal is expected to be in.
  task automatic drop_at(input string name, input int edge_after_short, input int phase);
    realtime start;
    case_name = name;
    check(!cal_done && !cal_short, "idle before the request");
    request(start);
    @(posedge cal_short);
    @(negedge clk);
    while (edges_since_short < edge_after_short) @(negedge clk);
    check(dut.state == phase, "request falls in the intended phase");
    cal_req = 1'b0;
  endtask

  task automatic abort_at(input string name, input int edge_after_short, input int phase);
    drop_at(name, edge_after_short, phase);
    repeat (REQUEST_CYCLES + STEP_CYCLES) @(negedge clk);
    check(outputs_known() && at_reset_values(), "cal_short released and the reset codes back");
    expect_no_done(TIMEOUT_CYCLES / 2, "no cal_done and no cal_fail without a request");
  endtask

  logic [4:0] no_lag_code, no_lag_strim0, no_lag_strim1, first_code, no_drop_strim0, no_drop_strim1;
  real offset_mv, duration_ns;
  realtime start;
  bit fail;

  initial begin
    // EXAMPLE RECEIVER
    string params_path;
    if (!$value$plusargs("params=%s", params_path)) $fatal(1, "+params=FILE is required");
    if ($value$plusargs("lag_ns=%f", default_lag_ns))
      $display("every case without a lag of its own runs at a lag of %.2f ns", default_lag_ns);
    lag_ns = default_lag_ns;
    load(params_path);
    gain = get("preamp_gain");
    pole_ghz = get("preamp_pole_ghz");
    clk_q0_ps = get("clk_q0_ps");
    clk_q1_ps = get("clk_q1_ps");
    regen_ps = get("regen_ps");
    for (int c = 0; c < 32; c++) example_dac_mv[c] = get($sformatf("dac_mv_%0d", c));
    use_example_dac();
    use_default_strims();

    // RESET VALUES
    // Asserted between clk edges to show the asynchronous assertion.
    #0.2 rst_n = 1'b0;
    #0.3;
    check(outputs_known() && at_reset_values(), "values in reset");
    repeat (5) @(negedge clk);
    rst_n = 1'b1;
    repeat (8) @(negedge clk);
    check(outputs_known() && at_reset_values(), "values after reset release");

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

    // SAMPLER OFFSETS ACROSS THE SAMPLER TRIMS
    // Half the difference of the thresholds is what each sampler trim takes
    // up, so the sweep runs both trims from beyond code 0 to beyond code 31,
    // with sampler 0 above sampler 1 and then below it.
    for (int i = 0; i <= 16; i++) begin
      offset_mv = 0.2 + 1.73 * i;
      run_case($sformatf("sampler 0 %.2f mV above sampler 1", offset_mv), 0.3 + offset_mv / 2, 0.3 - offset_mv / 2);
      run_case($sformatf("sampler 0 %.2f mV below sampler 1", offset_mv), -0.3 - offset_mv / 2, -0.3 + offset_mv / 2);
    end

    // OTHER SAMPLER TRIM TABLES
    use_strim(0, 0.6, 0.004);
    use_strim(1, 1.0, -0.006);
    run_case("10 mV apart, bowed sampler trims", 4.7, -5.3);
    run_case("10 mV apart, bowed sampler trims, swapped", -5.3, 4.7);
    use_default_strims();

    // ENDS OF THE SAMPLER TRIMS
    // Needed corrections a quarter code inside and beyond each end. At code 0
    // the extra vote passes one inside the last step. At code 31 the vote
    // repeats the search's own, so inside means that the search ends at 30.
    run_end_case("sampler 0 inside the last step at code 0", 0, -6.05, 6.05, 0.25);
    check(!last_fail, "no cal_fail");
    run_end_case("sampler 0 beyond code 0", 0, -6.05, 6.05, -0.25);
    check(last_fail, "cal_fail");
    run_end_case("sampler 0 inside the last step at code 31", 0, 6.05, -6.05, 30.75);
    check(!last_fail, "no cal_fail");
    run_end_case("sampler 0 beyond code 31", 0, 6.05, -6.05, 31.25);
    check(last_fail, "cal_fail");
    run_end_case("sampler 1 inside the last step at code 0", 1, 6.05, -6.05, 0.25);
    check(!last_fail, "no cal_fail");
    run_end_case("sampler 1 beyond code 0", 1, 6.05, -6.05, -0.25);
    check(last_fail, "cal_fail");
    run_end_case("sampler 1 inside the last step at code 31", 1, -6.05, 6.05, 30.75);
    check(!last_fail, "no cal_fail");
    run_end_case("sampler 1 beyond code 31", 1, -6.05, 6.05, 31.25);
    check(last_fail, "cal_fail");
    use_default_strims();

    // STUCK SAMPLERS
    for (int level = 0; level <= 1; level++) begin
      stuck0 = level;
      run_case($sformatf("sampler 0 stuck at %0d", level), 0.37, -0.43);
      check(last_fail, "a stuck sampler gives cal_fail");
      stuck0 = -1;
      stuck1 = level;
      run_case($sformatf("sampler 1 stuck at %0d", level), 0.37, -0.43);
      check(last_fail, "a stuck sampler gives cal_fail");
      stuck1 = -1;
    end

    // LAGGING CODES
    // A lag of half a clk period is what the trim path may take. Every vote
    // must then be right on its own, which the vote monitor checks, and an
    // upset at any one sample must leave the result as it is. A lag of one
    // period makes the first d0 vote of every bit stale, and one of two
    // periods the first two, which the monitor must see.
    lag_ns = 0.0;
    run_case("no lag", -7.4, 4.6);
    no_lag_code = trim;
    no_lag_strim0 = strim0;
    no_lag_strim1 = strim1;
    lag_ns = ALLOWED_LAG_NS;
    run_case("half-period lag", -7.4, 4.6);
    check({trim, strim0, strim1} == {no_lag_code, no_lag_strim0, no_lag_strim1}, "half-period lag gives the codes found with no lag");
    for (int edge_index = 0; edge_index < BIT_EDGES; edge_index++) begin
      upset_edge = edge_index;
      run_case($sformatf("half-period lag, upset at edge %0d of every bit", edge_index), -7.4, 4.6);
      check({trim, strim0, strim1} == {no_lag_code, no_lag_strim0, no_lag_strim1}, "gives the codes found with no lag");
    end
    upset_edge = -1;
    run_end_case("half-period lag, sampler 0 inside the last step at code 0", 0, -6.05, 6.05, 0.25);
    check(!last_fail, "the vote at code 0 passes");
    run_end_case("half-period lag, sampler 0 beyond code 0", 0, -6.05, 6.05, -0.25);
    check(last_fail, "the vote at code 0 fails");
    use_default_strims();

    stale_expected = 1;
    lag_ns = CLK_NS;
    run_case("one-period lag", -7.4, 4.6);
    check({trim, strim0, strim1} == {no_lag_code, no_lag_strim0, no_lag_strim1}, "one-period lag gives the codes found with no lag");
    check(stale_votes > 0, $sformatf("the vote monitor sees the %0d stale votes of a one-period lag", stale_votes));
    lag_ns = 2.0 * CLK_NS;
    case_name = "two-period lag";
    threshold0_mv = -7.4;
    threshold1_mv = 4.6;
    calibrate(duration_ns, fail);
    check(stale_votes > 0, $sformatf("the vote monitor sees the %0d stale votes of a two-period lag", stale_votes));
    lag_ns = CLK_NS;
    upset_edge = FIRST_VOTE + 1;
    case_name = "one-period lag, upset at the second counted sample of every bit";
    threshold0_mv = -7.4;
    threshold1_mv = 4.6;
    calibrate(duration_ns, fail);
    check({trim, strim0, strim1} != {no_lag_code, no_lag_strim0, no_lag_strim1},
          "a stale vote beside an upset one moves a code");
    upset_edge = -1;
    stale_expected = 0;
    lag_ns = default_lag_ns;

    // SINGLE UPSET DECISIONS
    for (int edge_index = 0; edge_index < BIT_EDGES; edge_index++) begin
      upset_edge = edge_index;
      run_case($sformatf("upset at edge %0d of every bit", edge_index), -7.4, 4.6);
      check({trim, strim0, strim1} == {no_lag_code, no_lag_strim0, no_lag_strim1}, "majority gives the codes found with no upset");
    end
    upset_edge = -1;

    // BACK-TO-BACK CALIBRATIONS
    // The second request follows the first handshake at once. It must start
    // from cal_done low and show no stale done.
    run_case("back to back, first", 9.3, 11.3);
    first_code = trim;
    case_name = "back to back, second";
    threshold0_mv = -6.2;
    threshold1_mv = -2.1;
    request(start);
    repeat (24) @(negedge clk);
    check(cal_short && !cal_done, "second calibration running with cal_done low");
    complete(start, duration_ns, fail);
    check_result(duration_ns, fail);
    check(trim != first_code, "second result differs from the first");
    run_case("two in a row, first", 3.1, -8.3);
    run_case("two in a row, second", -8.3, 3.1);

    // ABORTED REQUESTS
    // A request that falls in any phase leaves no cal_done, and the next
    // request starts afresh.
    threshold0_mv = -7.4;
    threshold1_mv = 4.6;
    abort_at("cal_req falls while the preamp settles", SETTLE_EDGE, dut.SETTLE);
    run_case("fresh calibration after the settle abort", 5.23, -3.61);
    threshold0_mv = -7.4;
    threshold1_mv = 4.6;
    abort_at("cal_req falls in the d0 search", PREAMP0_EDGE, dut.PREAMP0);
    run_case("fresh calibration after the d0 abort", 5.23, -3.61);
    threshold0_mv = -7.4;
    threshold1_mv = 4.6;
    abort_at("cal_req falls in the d1 search", PREAMP1_EDGE, dut.PREAMP1);
    run_case("fresh calibration after the d1 abort", 5.23, -3.61);
    threshold0_mv = -7.4;
    threshold1_mv = 4.6;
    abort_at("cal_req falls in the sampler trim search", SAMPLERS_EDGE, dut.SAMPLERS);
    run_case("fresh calibration after the sampler trim abort", 5.23, -3.61);
    stuck0 = 1;
    abort_at("cal_req falls in the vote at an end code", CHECK_EDGE, dut.CHECK);
    stuck0 = -1;
    run_case("fresh calibration after the end code abort", 5.23, -3.61);

    // REQUEST DROPPED FOR FOUR CYCLES
    // The drop is seen at each alignment to the step edges, and the search
    // that follows starts from the reset codes with the new offsets. The
    // first ends where a calibration that starts from idle ends.
    for (int offset = 0; offset < STEP_CYCLES; offset++) begin
      threshold0_mv = -7.4;
      threshold1_mv = 4.6;
      drop_at($sformatf("cal_req low for four cycles, %0d edges into the d1 search", offset), PREAMP1_EDGE + offset,
              dut.PREAMP1);
      threshold0_mv = 9.73 - offset;
      threshold1_mv = -3.14;
      repeat (STEP_CYCLES - 1) @(negedge clk);
      request(start);
      complete(start, duration_ns, fail);
      check_result(duration_ns, fail);
      if (offset == 0) begin
        first_code = trim;
        no_drop_strim0 = strim0;
        no_drop_strim1 = strim1;
        run_case("from idle with the same offsets", 9.73, -3.14);
        check({trim, strim0, strim1} == {first_code, no_drop_strim0, no_drop_strim1},
              "gives the codes found after the dropped request");
      end
    end

    // RESET DURING A SEARCH
    for (int phase = 0; phase < 3; phase++) begin
      case_name = phase == 0 ? "reset during the d0 search" : phase == 1 ? "reset during the d1 search" :
          "reset during the sampler trim search";
      threshold0_mv = -7.4;
      threshold1_mv = 4.6;
      request(start);
      @(posedge cal_short);
      @(negedge clk);
      while (edges_since_short < (phase == 0 ? PREAMP0_EDGE : phase == 1 ? PREAMP1_EDGE : SAMPLERS_EDGE))
        @(negedge clk);
      check(cal_short && (phase < 2 ? trim != 16 : strim0 != 16 || strim1 != 16), "search under way before reset");
      #0.3 rst_n = 1'b0;
      #0.1;
      check(outputs_known() && at_reset_values(), "asynchronous reset mid-calibration");
      cal_req = 1'b0;
      repeat (4) @(negedge clk);
      rst_n = 1'b1;
      repeat (40) @(negedge clk);
      check(outputs_known() && at_reset_values(), "idle after reset with cal_req low");
      run_case({case_name, ", calibration after it"}, -7.4, 4.6);
      check({trim, strim0, strim1} == {no_lag_code, no_lag_strim0, no_lag_strim1},
            "calibration after the reset gives the codes found before");
    end

    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $display("calibrations = %0d", calibrations);
    $finish;
  end

endmodule
