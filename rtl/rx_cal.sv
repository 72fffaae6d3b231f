// Start-up offset calibration of the receiver by two successive approximations on the trim DAC.
`timescale 1ns/1ps

module rx_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal_req,
    input  logic       d0,
    input  logic       d1,
    output logic [4:0] trim,
    output logic       cal_short,
    output logic       cal_done
);

  localparam logic [4:0] TRIM_MID = 5'd16;
  localparam int SETTLE_STEPS = 4;  // 32 ns for the preamp after cal_short
  localparam int DISCARD_STEPS = 1;  // decisions taken while a new code settles
  localparam int LAST_SLOT = DISCARD_STEPS + 2;  // three votes a bit

  typedef enum logic [1:0] {
    IDLE,
    SETTLE,
    SEARCH,
    DONE
  } state_t;

  // RESET SYNCHRONISER
  // Asserted asynchronously, released on a clk edge.
  logic reset_meta, reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {reset_n, reset_meta} <= 2'b00;
    else {reset_n, reset_meta} <= {reset_meta, 1'b1};

  // INPUT SYNCHRONISERS
  logic [1:0] req_sync, d0_sync, d1_sync;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      req_sync <= '0;
      d0_sync  <= '0;
      d1_sync  <= '0;
    end else begin
      req_sync <= {req_sync[0], cal_req};
      d0_sync  <= {d0_sync[0], d0};
      d1_sync  <= {d1_sync[0], d1};
    end

  // STEP ENABLE
  logic [1:0] phase;
  logic       step;  // one clk cycle in four

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      phase <= '0;
      step  <= 1'b0;
    end else begin
      phase <= phase + 2'd1;
      step  <= phase == 2'd2;
    end

  // STEP CAPTURE
  // The synchronised inputs are registered on the enable before any state
  // logic reads them, so every path below this point is a four-cycle path
  // between registers that load only on the enable.
  logic req_step, d0_step, d1_step;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      req_step <= 1'b0;
      d0_step  <= 1'b0;
      d1_step  <= 1'b0;
    end else if (step) begin
      req_step <= req_sync[1];
      d0_step  <= d0_sync[1];
      d1_step  <= d1_sync[1];
    end

  // SEARCH STATE
  state_t     state;
  logic [2:0] slot;  // step count within the settle wait or the current bit
  logic [4:0] trial;  // bit under test, one-hot
  logic       second;  // searching on d1
  logic [1:0] votes;
  logic [4:0] code0;

  logic       decision_now, decision;
  logic [4:0] kept;
  logic [5:0] sum;

  assign decision_now = second ? d1_step : d0_step;
  assign decision = (votes[0] & votes[1]) | (votes[0] & decision_now) | (votes[1] & decision_now);

  // A decision of 1 means the preamp output is positive, so the trial bit is too high.
  assign kept = decision ? trim & ~trial : trim;
  assign sum = {1'b0, code0} + {1'b0, kept} + 6'd1;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state     <= IDLE;
      slot      <= '0;
      trial     <= TRIM_MID;
      second    <= 1'b0;
      votes     <= '0;
      code0     <= '0;
      trim      <= TRIM_MID;
      cal_short <= 1'b0;
      cal_done  <= 1'b0;
    end else if (step) begin
      case (state)
        IDLE:
        if (req_step) begin
          state     <= SETTLE;
          slot      <= '0;
          trial     <= TRIM_MID;
          second    <= 1'b0;
          trim      <= TRIM_MID;
          cal_short <= 1'b1;
        end

        SETTLE:
        if (slot == 3'(SETTLE_STEPS - 1)) begin
          state <= SEARCH;
          slot  <= '0;
        end else slot <= slot + 3'd1;

        SEARCH:
        if (slot != 3'(LAST_SLOT)) begin
          if (slot == 3'(DISCARD_STEPS)) votes[0] <= decision_now;
          if (slot == 3'(DISCARD_STEPS + 1)) votes[1] <= decision_now;
          slot <= slot + 3'd1;
        end else begin
          slot <= '0;
          if (!trial[0]) begin
            trim  <= kept | (trial >> 1);
            trial <= trial >> 1;
          end else if (!second) begin
            code0  <= kept;
            second <= 1'b1;
            trim   <= TRIM_MID;
            trial  <= TRIM_MID;
          end else begin
            // rounded mean of the two codes
            trim      <= sum[5:1];
            state     <= DONE;
            cal_short <= 1'b0;
            cal_done  <= 1'b1;
          end
        end

        DONE:
        if (!req_step) begin
          state    <= IDLE;
          cal_done <= 1'b0;
        end
      endcase
    end

endmodule
