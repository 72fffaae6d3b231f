// Reset test of rx_cal: outputs must be known in reset and after its release.
`timescale 1ns/1ps

module cal_reset;

  localparam int INPUTS = 4;  // cal_req, d0, d1, clk
  localparam int RELEASE_CYCLES = 64;

  logic clk = 1'bx, rst_n = 1'bx, cal_req = 1'bx, d0 = 1'bx, d1 = 1'bx;
  localparam int OUTPUTS = 18;

  logic [4:0] trim, strim0, strim1;
  logic cal_short, cal_done, cal_fail;

  rx_cal dut (.*);

  // CHECKS
  logic [OUTPUTS-1:0] ever_unknown = '0;  // trim, strim0, strim1, cal_short, cal_done, cal_fail
  int checks = 0;

  task automatic check(input string where);
    logic [OUTPUTS-1:0] outputs, unknown;
    outputs = {trim, strim0, strim1, cal_short, cal_done, cal_fail};
    for (int i = 0; i < OUTPUTS; i++) unknown[i] = outputs[i] === 1'bx || outputs[i] === 1'bz;
    checks++;
    if (unknown != 0)
      $display("UNKNOWN %s: trim %b, strim0 %b, strim1 %b, cal_short %b, cal_done %b, cal_fail %b", where, trim, strim0,
               strim1, cal_short, cal_done, cal_fail);
    ever_unknown |= unknown;
  endtask

  function automatic string inputs_text();
    return $sformatf("cal_req %b, d0 %b, d1 %b, clk %b", cal_req, d0, d1, clk);
  endfunction

  task automatic drive(input int index, input logic value);
    case (index)
      0: cal_req = value;
      1: d0 = value;
      2: d1 = value;
      default: clk = value;
    endcase
    #0.5;
    check($sformatf("in reset, %s", inputs_text()));
  endtask

  task automatic clock_cycle();
    #1 clk = 1'b1;
    #1 clk = 1'b0;
  endtask

  logic values[3] = '{1'bx, 1'b0, 1'b1};
  int digit, level[INPUTS];

  initial begin
    // INPUTS UNKNOWN, THEN EACH INPUT IN TURN
    #0.5 rst_n = 1'b0;
    #0.5;
    check("in reset, every input unknown");
    for (int index = 0; index < INPUTS; index++) drive(index, 1'b0);
    for (int index = 0; index < INPUTS; index++) begin
      drive(index, 1'bx);
      drive(index, 1'b0);
      drive(index, 1'b1);
      drive(index, 1'b0);
    end

    // EVERY COMBINATION OF X, 0 AND 1
    // Counted in base three, so clk also makes X and 0 to 1 edges in reset.
    for (int combination = 0; combination < 81; combination++) begin
      digit = combination;
      for (int index = 0; index < INPUTS; index++) begin
        level[index] = digit % 3;
        digit /= 3;
      end
      cal_req = values[level[0]];
      d0 = values[level[1]];
      d1 = values[level[2]];
      clk = values[level[3]];
      #0.5;
      check($sformatf("in reset, %s", inputs_text()));
    end

    // RELEASE WITH THE CLOCK RUNNING
    // Released between clk edges, with cal_req, d0 and d1 held at each
    // combination of 0 and 1.
    for (int combination = 0; combination < 8; combination++) begin
      #0.5 rst_n = 1'b0;
      {cal_req, d0, d1} = 3'(combination);
      clk = 1'b0;
      repeat (4) clock_cycle();
      check($sformatf("before release, %s", inputs_text()));
      #0.5 rst_n = 1'b1;
      for (int cycle = 1; cycle <= RELEASE_CYCLES; cycle++) begin
        clock_cycle();
        check($sformatf("%0d clk cycles after release, %s", cycle, inputs_text()));
      end
    end

    $display("unknown_outputs = %0d", $countones(ever_unknown));
    $display("checks = %0d", checks);
    $finish;
  end

endmodule
