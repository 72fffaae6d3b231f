// Runner of the link model: PRBS7 link, single step and calibration sweep.
`timescale 1ns/1fs

module model_tb;

  import model_params::*;

  localparam real STEP_NS = 0.005;
  localparam real BIT_NS = 1.0;
  localparam real FIRST_BIT_NS = 0.5;
  localparam real RESET_NS = 20.0;
  localparam real REQUEST_NS = 40.0;
  localparam int  TIMEOUT_CYCLES = 1000;  // clk cycles for a whole calibration or its release
  localparam int  PRBS_PERIOD = 127;

  // RUN OPTIONS
  string params_path, mode = "link", prefix = "model";
  int    bits = 300, seed = 1, code = -1, matched_option = 0;
  real   noise_uv = 0.0, sample_ps = 10.0;

  // CORNER
  real vtx, r_s_ohm, r_term_ohm[0:31], flight_ns, rise_ns, tail_ns;
  real preamp_gain, preamp_pole_ghz, dac_mv[0:31];
  real threshold0_mv, threshold1_mv, strim0_mv[0:31], strim1_mv[0:31];
  real clk_q0_ps, clk_q1_ps, regen_ps, clkphase_ns;

  // STIMULUS AND MODEL
  logic clk = 1'b0, clkb = 1'b1, rst_n = 1'b0, cal_req = 1'b0, data = 1'b0, matched = 1'b0;
  logic [4:0] term_code = 5'd0;
  real noise_v = 0.0;

  logic d0, d1, cal_done, cal_fail;
  logic [4:0] trim, strim0, strim1;
  real v_rx;

  butterm_model #(.STEP_NS(STEP_NS)) model (.*);

  // PRBS7
  // x^7 + x^6 + 1 from an all-ones register, so the stream opens with seven ones.
  logic prbs[PRBS_PERIOD];

  initial begin
    for (int k = 0; k < 7; k++) prbs[k] = 1'b1;
    for (int k = 7; k < PRBS_PERIOD; k++) prbs[k] = prbs[k-6] ^ prbs[k-7];
  end

  // SEARCH CODES
  // The d1 search code as it stands on the step that loads the mean, as the
  // co-simulation shell of rx_cal takes it.
  logic [4:0] code1 = '0;

  always @(posedge clk)
    if (model.cal.step_preamp && model.cal.state == model.cal.PREAMP1 && model.cal.slot == model.cal.VOTE_LAST &&
        model.cal.last_bit)
      code1 <= model.cal.kept;

  // CALIBRATION WATCHDOG
  bit waiting = 1'b0;
  int waited_cycles;

  always @(posedge clk)
    if (waiting && ++waited_cycles > TIMEOUT_CYCLES)
      $fatal(1, "cal_done did not change within %0d clk cycles", TIMEOUT_CYCLES);

  task automatic await_cal_done(input logic level);
    waited_cycles = 0;
    waiting = 1'b1;
    wait (cal_done === level);
    waiting = 1'b0;
  endtask

  // STIMULUS PROCESSES
  task automatic drive_clocks();
    #(clkphase_ns);
    forever begin
      clk  = 1'b1;
      clkb = 1'b0;
      #(BIT_NS);
      clk  = 1'b0;
      clkb = 1'b1;
      #(BIT_NS);
    end
  endtask

  task automatic drive_prbs();
    #(FIRST_BIT_NS);
    for (int k = 0;; k = (k + 1) % PRBS_PERIOD) begin
      data = prbs[k];
      #(BIT_NS);
    end
  endtask

  // One draw a bit at the receiver, held for the bit.
  task automatic draw_noise();
    int state = seed;
    #(FIRST_BIT_NS + flight_ns);
    forever begin
      noise_v = noise_uv * 1e-6 * $dist_normal(state, 0, 1000000) * 1e-6;
      #(BIT_NS);
    end
  endtask

  // RECORDS
  int  rx_file = 0, bits_file = 0;
  real stop_ns = 1e30;
  bit  recorded = 1'b0, calibrated = 1'b0;

  real record_s;

  // Strobed, so each line holds v_rx after the step updates of its own time.
  // The last sample sits at stop_ns when that is on the grid, and the files
  // close one sample later, after the decisions of that instant.
  task automatic record_rx();
    real sample_ns = sample_ps * 1e-3;
    for (longint k = 0; k * sample_ns <= stop_ns + 1e-6; k++) begin
      #(k * sample_ns - $realtime);
      record_s = $realtime * 1e-9;
      $fstrobe(rx_file, "%.10e %.6e", record_s, v_rx);
    end
    #(sample_ns);
    recorded = 1'b1;
  endtask

  always @(model.sampler0.decided)
    if (calibrated && $realtime <= stop_ns + 1e-6) $fwrite(bits_file, "%.10e 0 %0d\n", $realtime * 1e-9, model.sampler0.decision);

  always @(model.sampler1.decided)
    if (calibrated && $realtime <= stop_ns + 1e-6) $fwrite(bits_file, "%.10e 1 %0d\n", $realtime * 1e-9, model.sampler1.decision);

  function automatic void open_rx();
    rx_file = $fopen({prefix, ".rx.txt"}, "w");
    if (rx_file == 0) $fatal(1, "cannot write %s.rx.txt", prefix);
    $fdisplay(rx_file, "time vrx");
  endfunction

  // FIGURES
  // input-referred offset that a sampler keeps after the preamp DAC and its own trim
  function automatic real residual_mv(input real threshold_mv, input real sampler_trim_mv);
    return threshold_mv - dac_mv[trim] - sampler_trim_mv / preamp_gain;
  endfunction

  function automatic real residual0_mv();
    return residual_mv(threshold0_mv, strim0_mv[strim0]);
  endfunction

  function automatic real residual1_mv();
    return residual_mv(threshold1_mv, strim1_mv[strim1]);
  endfunction

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // MODES
  task automatic run_link();
    real offset0_mv, offset1_mv, done_ns;

    open_rx();
    bits_file = $fopen({prefix, ".bits.txt"}, "w");
    if (bits_file == 0) $fatal(1, "cannot write %s.bits.txt", prefix);
    $fdisplay(bits_file, "time sampler bit");

    fork
      drive_prbs();
      record_rx();
    join_none

    #(RESET_NS) rst_n = 1'b1;
    #(REQUEST_NS - RESET_NS) cal_req = 1'b1;
    await_cal_done(1'b1);
    done_ns = $realtime;
    calibrated = 1'b1;
    stop_ns = done_ns + bits * BIT_NS;
    wait (recorded);
    $fclose(rx_file);
    $fclose(bits_file);

    offset0_mv = residual0_mv();
    offset1_mv = residual1_mv();
    $display("cal_done_ns = %.3f", done_ns);
    $display("cal_code = %0d", trim);
    $display("code0 = %0d", model.cal.code0);
    $display("code1 = %0d", code1);
    $display("strim0 = %0d", strim0);
    $display("strim1 = %0d", strim1);
    $display("cal_fail = %0d", cal_fail);
    $display("offset0_mv = %.3f", offset0_mv);
    $display("offset1_mv = %.3f", offset1_mv);
    $display("cal_mv = %.3f", magnitude(offset0_mv) > magnitude(offset1_mv) ? magnitude(offset0_mv) : magnitude(offset1_mv));
  endtask

  // The receiver stays in reset, so the trim holds code 16.
  task automatic run_step();
    localparam real STEP_AT_NS = 50.5;
    localparam real AFTER_NS = 10.0;

    open_rx();
    stop_ns = STEP_AT_NS + AFTER_NS;
    fork
      record_rx();
    join_none
    #(STEP_AT_NS) data = 1'b1;
    wait (recorded);
    $fclose(rx_file);
  endtask

  // Each sampler's threshold is swept over RAW_MV either side and the
  // difference of the two over APART_MV either side, within that square. The
  // bounds cover the extracted offset runs of the CI run on 7500375: raw
  // offsets up to 12.6 mV at ff_hot, and twice the samplers' 5.7 mV sigma there.
  task automatic run_calsweep();
    localparam real RAW_MV = 13.0;
    localparam real APART_MV = 11.4;
    localparam int RAW_STEPS = 26;
    localparam int APART_STEPS = 6;
    real offset0_mv, offset1_mv, worst_mv = 0.0;
    int calibrations = 0, failed = 0;

    $display("* sweep threshold0_mv threshold1_mv trim strim0 strim1 cal_fail offset0_mv offset1_mv");
    for (int raw = 0; raw <= RAW_STEPS; raw++)
      for (int apart = 0; apart <= APART_STEPS; apart++) begin
        threshold0_mv = -RAW_MV + 2.0 * RAW_MV * raw / RAW_STEPS;
        threshold1_mv = threshold0_mv + APART_MV - 2.0 * APART_MV * apart / APART_STEPS;
        if (magnitude(threshold1_mv) > RAW_MV + 1e-9) continue;
        rst_n = 1'b0;
        #(RESET_NS) rst_n = 1'b1;
        #(RESET_NS) cal_req = 1'b1;
        await_cal_done(1'b1);
        offset0_mv = residual0_mv();
        offset1_mv = residual1_mv();
        $display("* sweep %.2f %.2f %0d %0d %0d %0d %.3f %.3f", threshold0_mv, threshold1_mv, trim, strim0, strim1,
                 cal_fail, offset0_mv, offset1_mv);
        calibrations++;
        if (cal_fail) failed++;
        if (magnitude(offset0_mv) > worst_mv) worst_mv = magnitude(offset0_mv);
        if (magnitude(offset1_mv) > worst_mv) worst_mv = magnitude(offset1_mv);
        cal_req = 1'b0;
        await_cal_done(1'b0);
      end
    $display("cal_sweep_mv = %.3f", worst_mv);
    $display("cal_sweep_fails = %0d", failed);
    $display("cal_sweep_runs = %0d", calibrations);
  endtask

  // MAIN
  initial begin
    if (!$value$plusargs("params=%s", params_path)) $fatal(1, "+params=FILE is required");
    void'($value$plusargs("mode=%s", mode));
    void'($value$plusargs("out=%s", prefix));
    void'($value$plusargs("bits=%d", bits));
    void'($value$plusargs("code=%d", code));
    void'($value$plusargs("matched=%d", matched_option));
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("noise_uv=%f", noise_uv));
    void'($value$plusargs("sample_ps=%f", sample_ps));
    if (mode != "link" && mode != "step" && mode != "calsweep") $fatal(1, "unknown +mode=%s", mode);
    if (bits < 1 || sample_ps <= 0.0 || noise_uv < 0.0) $fatal(1, "+bits, +sample_ps and +noise_uv must be positive");

    load(params_path);
    vtx = get("vtx");
    r_s_ohm = get("r_s_ohm");
    flight_ns = get("flight_ns");
    rise_ns = get("rise_ns");
    tail_ns = get("tail_ns");
    preamp_gain = get("preamp_gain");
    preamp_pole_ghz = get("preamp_pole_ghz");
    threshold0_mv = get("threshold0_mv");
    threshold1_mv = get("threshold1_mv");
    clk_q0_ps = get("clk_q0_ps");
    clk_q1_ps = get("clk_q1_ps");
    regen_ps = get("regen_ps");
    clkphase_ns = get("clkphase_ns");
    for (int c = 0; c < 32; c++) begin
      r_term_ohm[c] = get($sformatf("r_term_ohm_%0d", c));
      dac_mv[c] = get($sformatf("dac_mv_%0d", c));
      strim0_mv[c] = get($sformatf("strim0_mv_%0d", c));
      strim1_mv[c] = get($sformatf("strim1_mv_%0d", c));
    end

    if (code < 0) code = get_code("term_code");
    else if (code > 31) $fatal(1, "+code=%0d is not a code from 0 to 31", code);
    term_code = 5'(code);
    matched = matched_option != 0;

    if (noise_uv > 0.0)
      $display("* noise of %g uV rms, input-referred, drawn once a bit from seed %0d, is an estimate of noise and not a simulation of it",
               noise_uv, seed);

    fork
      drive_clocks();
      if (noise_uv > 0.0) draw_noise();
    join_none

    if (mode == "link") run_link();
    else if (mode == "step") run_step();
    else run_calsweep();
    $finish(0);
  end

endmodule
