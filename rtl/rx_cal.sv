// Start-up offset calibration of the preamp trim and of the two sampler trims.
`timescale 1ns/1ps

module rx_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal_req,
    input  logic       d0,
    input  logic       d1,
    output logic [4:0] trim,
    output logic [4:0] strim0,
    output logic [4:0] strim1,
    output logic       cal_short,
    output logic       cal_done,
    output logic       cal_fail
);

  localparam logic [4:0] CODE_MID = 5'd16;
  localparam logic [4:0] CODE_TOP = 5'd31;
  localparam logic [1:0] SETTLE_LAST = 2'd3;  // four steps, 32 ns for the preamp after cal_short
  localparam logic [1:0] VOTE_LAST = 2'd1;  // the second step of a bit reads its three votes

  typedef enum logic [2:0] {
    IDLE,
    SETTLE,
    PREAMP0,   // preamp trim on d0
    PREAMP1,   // preamp trim on d1
    SAMPLERS,  // both sampler trims at once
    CHECK,     // one more vote at an end code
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

  // DECISION HISTORY
  logic [1:0] d0_past, d1_past;  // the two decisions before the newest, the oldest in bit 0

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      d0_past <= '0;
      d1_past <= '0;
    end else begin
      d0_past <= {d0_sync[1], d0_past[1]};
      d1_past <= {d1_sync[1], d1_past[1]};
    end

  // STEP ENABLES
  // The state loads on step edges, one clk cycle in four. Each register group
  // loads on its own copy of the enable, so that no copy drives more than 13
  // hold muxes at full rate, and the flow keeps the copies apart. The copies
  // carry no reset because phase holds them at known levels from the first
  // clk edge in reset, two edges before the reset synchroniser lets go.
  logic [1:0] phase;
  logic step_search, step_preamp, step_samplers;
  logic capture;  // two cycles before each step edge

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) phase <= '0;
    else phase <= phase + 2'd1;

  always_ff @(posedge clk) begin
    step_search   <= phase == 2'd2;
    step_preamp   <= phase == 2'd2;
    step_samplers <= phase == 2'd2;
    capture       <= phase == 2'd0;
  end

  // DECISION CAPTURE
  // A bit takes two steps, and these registers load two cycles before every
  // step edge. The state reads the votes only on the edge that ends a bit, so
  // the ones it counts were loaded 12 ns after the code changed and hold the
  // d0 decisions taken 2, 4 and 6 ns after the change and the d1 decisions of
  // 3, 5 and 7 ns. A new code thus has one clk period before the first counted
  // d0 decision, and the trim path and the preamp settling must both fit in it.
  logic req_held;
  logic [2:0] d0_held, d1_held;  // newest decision in bit 2

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      req_held <= 1'b0;
      d0_held  <= '0;
      d1_held  <= '0;
    end else if (capture) begin
      req_held <= req_sync[1];
      d0_held  <= {d0_sync[1], d0_past};
      d1_held  <= {d1_sync[1], d1_past};
    end

  // SEARCH STATE
  state_t     state;
  logic [1:0] slot;  // step within the settle wait or the current bit
  logic [4:0] trial;  // bit under test, one-hot
  logic [4:0] code0;  // result of the d0 search

  logic decision0, decision1, last_bit, end0, end1;
  logic [4:0] kept, kept0, kept1, mean_kept, mean_cleared;
  logic [5:0] sum_kept, sum_cleared;

  // VOTES
  function automatic logic majority(input logic [2:0] votes);
    return (votes[0] & votes[1]) | (votes[0] & votes[2]) | (votes[1] & votes[2]);
  endfunction

  assign decision0 = majority(d0_held);
  assign decision1 = majority(d1_held);

  // A decision of 1 means that the trial bit is too high, on the preamp trim
  // and on either sampler trim.
  assign kept = (state == PREAMP1 ? decision1 : decision0) ? trim & ~trial : trim;
  assign kept0 = decision0 ? strim0 & ~trial : strim0;
  assign kept1 = decision1 ? strim1 & ~trial : strim1;
  assign last_bit = trial[0];

  // At code 0 a sampler that still decides 1, or at code 31 one that still
  // decides 0, lies beyond its trim.
  function automatic logic outward(input logic [4:0] code, input logic decision);
    return (code == 5'd0 && decision) || (code == CODE_TOP && !decision);
  endfunction

  function automatic logic at_end(input logic [4:0] code);
    return code == 5'd0 || code == CODE_TOP;
  endfunction

  // ROUNDED MEAN AND END CODES
  // The rounded mean of the two preamp codes, and whether each sampler trim
  // stops at an end code, are formed for both outcomes of the last votes, so
  // that the votes only select. Through the adder the capture-to-state path
  // took 5.4 ns at the slow corner, over its two cycles.
  assign sum_kept = {1'b0, code0} + {1'b0, trim} + 6'd1;
  assign sum_cleared = {1'b0, code0} + {1'b0, trim & ~trial} + 6'd1;
  assign mean_kept = sum_kept[5:1];
  assign mean_cleared = sum_cleared[5:1];
  assign end0 = decision0 ? at_end(strim0 & ~trial) : at_end(strim0);
  assign end1 = decision1 ? at_end(strim1 & ~trial) : at_end(strim1);

  // NEXT STATE
  state_t state_next;
  logic [1:0] slot_next;
  logic [4:0] trial_next, code0_next, trim_next, strim0_next, strim1_next;
  logic short_next, done_next, fail_next;

  always_comb begin
    state_next  = state;
    slot_next   = slot;
    trial_next  = trial;
    code0_next  = code0;
    trim_next   = trim;
    strim0_next = strim0;
    strim1_next = strim1;
    short_next  = cal_short;
    done_next   = cal_done;
    fail_next   = cal_fail;

    case (state)
      IDLE:
      if (req_held) begin
        state_next  = SETTLE;
        slot_next   = '0;
        trial_next  = CODE_MID;
        trim_next   = CODE_MID;
        strim0_next = CODE_MID;
        strim1_next = CODE_MID;
        short_next  = 1'b1;
        fail_next   = 1'b0;
      end

      SETTLE:
      if (slot == SETTLE_LAST) begin
        state_next = PREAMP0;
        slot_next  = '0;
      end else slot_next = slot + 2'd1;

      PREAMP0, PREAMP1, SAMPLERS, CHECK: begin
        slot_next = slot == VOTE_LAST ? 2'd0 : slot + 2'd1;

        if (slot == VOTE_LAST)
          case (state)
            PREAMP0:
            if (!last_bit) begin
              trim_next  = kept | (trial >> 1);
              trial_next = trial >> 1;
            end else begin
              code0_next = kept;
              state_next = PREAMP1;
              trim_next  = CODE_MID;
              trial_next = CODE_MID;
            end

            PREAMP1:
            if (!last_bit) begin
              trim_next  = kept | (trial >> 1);
              trial_next = trial >> 1;
            end else begin
              trim_next  = decision1 ? mean_cleared : mean_kept;
              state_next = SAMPLERS;
              trial_next = CODE_MID;
            end

            SAMPLERS:
            if (!last_bit) begin
              strim0_next = kept0 | (trial >> 1);
              strim1_next = kept1 | (trial >> 1);
              trial_next  = trial >> 1;
            end else begin
              strim0_next = kept0;
              strim1_next = kept1;
              if (end0 || end1) state_next = CHECK;
              else begin
                state_next = DONE;
                short_next = 1'b0;
                done_next  = 1'b1;
              end
            end

            // Only the sampler trims are judged. They take up a preamp search
            // that ended at an end code, which fails only if they cannot.
            CHECK: begin
              fail_next  = outward(strim0, decision0) || outward(strim1, decision1);
              state_next = DONE;
              short_next = 1'b0;
              done_next  = 1'b1;
            end

            default: ;
          endcase
      end

      DONE:
      if (!req_held) begin
        state_next = IDLE;
        done_next  = 1'b0;
        fail_next  = 1'b0;
      end

      default: state_next = IDLE;
    endcase

    // ABORT
    // A request that falls before cal_done leaves the reset codes behind.
    if (!req_held && state != IDLE && state != DONE) begin
      state_next  = IDLE;
      trim_next   = CODE_MID;
      strim0_next = CODE_MID;
      strim1_next = CODE_MID;
      short_next  = 1'b0;
      done_next   = 1'b0;
      fail_next   = 1'b0;
    end
  end

  // STATE REGISTERS
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state <= IDLE;
      slot  <= '0;
      trial <= CODE_MID;
    end else if (step_search) begin
      state <= state_next;
      slot  <= slot_next;
      trial <= trial_next;
    end

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      code0     <= '0;
      trim      <= CODE_MID;
      cal_short <= 1'b0;
      cal_done  <= 1'b0;
      cal_fail  <= 1'b0;
    end else if (step_preamp) begin
      code0     <= code0_next;
      trim      <= trim_next;
      cal_short <= short_next;
      cal_done  <= done_next;
      cal_fail  <= fail_next;
    end

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      strim0 <= CODE_MID;
      strim1 <= CODE_MID;
    end else if (step_samplers) begin
      strim0 <= strim0_next;
      strim1 <= strim1_next;
    end

endmodule
