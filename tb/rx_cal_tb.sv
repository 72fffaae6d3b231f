// Self-checking testbench of rx_cal against a behavioural preamp and two comparators.
`timescale 1ns/1ps

module rx_cal_tb;

  localparam real CODE_MV = 1.0;  // input-referred offset step of one trim code
  localparam real CLK_TO_Q_NS = 0.7;

  logic clk = 1'b0, rst_n = 1'b1, cal_req = 1'b0, d0 = 1'b0, d1 = 1'b0;
  logic [4:0] trim;
  logic cal_short, cal_done;

  int passed = 0, failed = 0;

  rx_cal dut (.*);

  always #1 clk = ~clk;

  // COMPARATOR MODEL
  // Thresholds are input-referred in mV. The comparators see the trim code
  // lag_cycles clk cycles late, as a slow DAC would present it.
  real threshold0 = 0.0, threshold1 = 0.0;
  int lag_cycles = 0;
  logic [4:0] trim_history[0:7];
  logic [4:0] trim_seen;

  always @(posedge clk) begin
    for (int i = 7; i > 0; i--) trim_history[i] <= trim_history[i-1];
    trim_history[0] <= trim;
  end

  assign trim_seen = lag_cycles == 0 ? trim : trim_history[lag_cycles-1];

  function automatic real offset_mv(input logic [4:0] code);
    return (real'(code) - 15.5) * CODE_MV;
  endfunction

  always @(posedge clk) d0 <= #(CLK_TO_Q_NS) offset_mv(trim_seen) > threshold0;
  always @(negedge clk) d1 <= #(CLK_TO_Q_NS) offset_mv(trim_seen) > threshold1;

  // CHECKS
  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL %s (t = %0t, trim %0d, cal_short %b, cal_done %b)", what, $time, trim, cal_short, cal_done);
    end
  endtask

  // A done that rises sooner than a whole calibration after the request is stale.
  realtime request_time;

  always @(posedge cal_req) request_time = $realtime;

  always @(posedge cal_done) check($realtime - request_time >= 44 * 8, "cal_done only after a whole calibration");

  // Icarus gives $isunknown of a concatenation as 1, so the reduction is used.
  function automatic bit outputs_known();
    return (^{trim, cal_short, cal_done}) !== 1'bx;
  endfunction

  // SAR result on one comparator alone: the highest code whose decision is 0
  function automatic int expected_code(input real threshold);
    int code = 0;
    for (int c = 0; c < 32; c++) if (offset_mv(5'(c)) <= threshold) code = c;
    return code;
  endfunction

  // Requests a calibration, waits for cal_done and releases the request.
  // Returns the time from cal_req rising to cal_done rising in ns.
  task automatic calibrate(output real duration_ns);
    realtime start;
    check(!cal_done, "cal_done low before the request");
    @(negedge clk) cal_req = 1'b1;
    start = $realtime;
    fork
      begin
        @(posedge cal_done);
      end
      begin
        #2000;
        check(1'b0, "cal_done within 2 us");
      end
    join_any
    disable fork;
    duration_ns = $realtime - start;
    check(!cal_short, "cal_short released with cal_done");
    repeat (3) @(negedge clk);
    check(cal_done, "cal_done held while cal_req is high");
    cal_req = 1'b0;
    repeat (16) @(negedge clk);
    check(!cal_done, "cal_done low after cal_req falls");
  endtask

  task automatic run_case(input real t0, input real t1, input int lag, input string name);
    real midpoint, duration_ns;
    threshold0 = t0;
    threshold1 = t1;
    lag_cycles = lag;
    calibrate(duration_ns);
    midpoint = (t0 + t1) / 2.0 / CODE_MV + 15.5;
    check(trim >= midpoint - 1.0 && trim <= midpoint + 1.0, {name, ": trim within one code of the midpoint"});
    check(trim == (expected_code(t0) + expected_code(t1) + 1) >> 1, {name, ": trim is the rounded mean of the two searches"});
    $display("%s: thresholds %.1f and %.1f mV, lag %0d, trim %0d (midpoint %.2f), %.0f ns", name, t0, t1, lag, trim,
             midpoint, duration_ns);
  endtask

  logic [4:0] code_no_lag;

  initial begin
    // RESET VALUES
    // Asserted between clk edges to show the asynchronous assertion.
    #0.2 rst_n = 1'b0;
    #0.3;
    check(outputs_known() && trim == 16 && !cal_short && !cal_done, "values in reset");
    repeat (5) @(negedge clk);
    rst_n = 1'b1;
    repeat (8) @(negedge clk);
    check(outputs_known() && trim == 16 && !cal_short && !cal_done, "values after reset release");

    // THRESHOLDS APART, BOTH ORDERS
    run_case(-3.3, 2.7, 0, "6 mV apart");
    run_case(2.7, -3.3, 0, "6 mV apart, swapped");
    run_case(-15.2, 14.8, 0, "30 mV apart");
    run_case(14.8, -15.2, 0, "30 mV apart, swapped");
    run_case(2.6, 8.6, 0, "6 mV apart, offset");

    // LAGGING COMPARATOR
    run_case(-7.4, 4.6, 0, "no lag");
    code_no_lag = trim;
    run_case(-7.4, 4.6, 2, "two-cycle lag");
    check(trim == code_no_lag, "two-cycle lag gives the code found with no lag");

    // BACK-TO-BACK CALIBRATIONS
    // The second request must start from cal_done low and show no stale done.
    threshold0 = 9.3;
    threshold1 = 11.3;
    lag_cycles = 0;
    @(negedge clk) cal_req = 1'b1;
    repeat (24) @(negedge clk);
    check(cal_short && !cal_done, "second calibration running with cal_done low");
    @(posedge cal_done);
    check(trim == (expected_code(9.3) + expected_code(11.3) + 1) >> 1, "second calibration result");
    @(negedge clk) cal_req = 1'b0;
    repeat (16) @(negedge clk);
    check(!cal_done, "second handshake completes");

    // RESET DURING A CALIBRATION
    @(negedge clk) cal_req = 1'b1;
    repeat (60) @(negedge clk);
    check(cal_short, "calibration under way before reset");
    #0.3 rst_n = 1'b0;
    #0.1;
    check(outputs_known() && trim == 16 && !cal_short && !cal_done, "asynchronous reset mid-calibration");
    cal_req = 1'b0;
    repeat (4) @(negedge clk);
    rst_n = 1'b1;
    repeat (40) @(negedge clk);
    check(outputs_known() && trim == 16 && !cal_short && !cal_done, "idle after reset with cal_req low");

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
