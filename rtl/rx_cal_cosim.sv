// Co-simulation shell of rx_cal with one input and one output vector for ngspice d_cosim.
`timescale 1ns/1ps

module rx_cal_cosim (
    input  logic [4:0]  pins_in,  // clk, rst_n, cal_req, d0, d1
    output logic [27:0] pins_out  // trim, strim0, strim1, cal_short, cal_done, cal_fail, code0, code1
);

  rx_cal cal (
      .clk      (pins_in[4]),
      .rst_n    (pins_in[3]),
      .cal_req  (pins_in[2]),
      .d0       (pins_in[1]),
      .d1       (pins_in[0]),
      .trim     (pins_out[27:23]),
      .strim0   (pins_out[22:18]),
      .strim1   (pins_out[17:13]),
      .cal_short(pins_out[12]),
      .cal_done (pins_out[11]),
      .cal_fail (pins_out[10])
  );

  // SEARCH CODES
  // Bench visibility only: the code of the d0 search, and the code of the d1
  // search as it stands on the step that loads the mean.
  logic [4:0] code1;

  always_ff @(posedge pins_in[4] or negedge pins_in[3])
    if (!pins_in[3]) code1 <= '0;
    else if (cal.step_preamp && cal.state == cal.PREAMP1 && cal.slot == cal.VOTE_LAST && cal.last_bit)
      code1 <= cal.kept;

  assign pins_out[9:5] = cal.code0;
  assign pins_out[4:0] = code1;

endmodule
