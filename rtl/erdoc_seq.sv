`timescale 1ns/1ps

module erdoc_seq (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [2:0] count,
  input  logic       dec,
  input  logic [7:0] threshold_high,
  input  logic [7:0] threshold_low,
  input  logic       window,
  output logic       chop,
  output logic       demod,
  output logic       int_reset,
  output logic       strobe,
  output logic       trip,
  output logic       trip_low,
  output logic       decision,
  output logic [7:0] dac_code
);

  localparam logic [3:0] TICK_STROBE  = 4'd0;
  localparam logic [3:0] TICK_DECIDE  = 4'd1;
  localparam logic [3:0] TICK_OPEN    = 4'd2;
  localparam logic [3:0] TICK_PHASE_B = 4'd5;
  localparam logic [3:0] TICK_PHASE_A = 4'd12;

  // reset release synchroniser
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // rising-edge events
  logic [3:0] tick;
  logic [3:0] tick_next;
  logic       reset_hold;
  logic [2:0] needed;

  // the window that has just ended, its mode and threshold
  logic       ended_window;
  logic       ended_low;

  assign tick_next = tick + 4'd1;
  assign needed = (count == 3'd0) ? 3'd1 : count;

  // debounce of each threshold's own decisions
  logic       last_high;
  logic       last_low;
  logic [2:0] agree_high;
  logic [2:0] agree_low;
  logic [2:0] agree_high_next;
  logic [2:0] agree_low_next;

  always_comb begin
    if (agree_high != 3'd0 && dec == last_high)
      agree_high_next = (agree_high == 3'd7) ? agree_high : agree_high + 3'd1;
    else
      agree_high_next = 3'd1;

    if (agree_low != 3'd0 && dec == last_low)
      agree_low_next = (agree_low == 3'd7) ? agree_low : agree_low + 3'd1;
    else
      agree_low_next = 3'd1;
  end

  // the counter starts at the tick before the window opens, so the first
  // active edge ends int_reset and a whole window runs before the first strobe
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      tick       <= TICK_DECIDE;
      strobe     <= 1'b0;
      reset_hold <= 1'b1;
      decision   <= 1'b0;
      last_high  <= 1'b0;
      last_low   <= 1'b0;
      agree_high <= 3'd0;
      agree_low  <= 3'd0;
      trip       <= 1'b0;
      trip_low   <= 1'b0;
    end else begin
      tick   <= tick_next;
      strobe <= (tick_next == TICK_STROBE);

      if (tick_next == TICK_DECIDE)
        reset_hold <= 1'b1;
      else if (tick_next == TICK_OPEN)
        reset_hold <= 1'b0;

      // a low window decides 0 below its threshold, where trip_low is 1
      if (tick_next == TICK_DECIDE) begin
        decision <= dec;
        if (ended_low) begin
          last_low  <= dec;
          agree_low <= agree_low_next;
          if (agree_low_next >= needed && dec == trip_low)
            trip_low <= !dec;
        end else begin
          last_high  <= dec;
          agree_high <= agree_high_next;
          if (agree_high_next >= needed && dec != trip)
            trip <= dec;
          if (!ended_window) begin
            agree_low <= 3'd0;
            trip_low  <= 1'b0;
          end
        end
      end
    end
  end

  // falling-edge events, tick still holds the last rising edge
  logic reset_start;

  always_ff @(negedge clk or negedge reset_n) begin
    if (!reset_n)
      reset_start <= 1'b0;
    else
      reset_start <= (tick == TICK_STROBE);
  end

  // chop and demod drive separate loads, and keep stops synthesis from
  // merging the twin registers into one
  (* keep *)
  always_ff @(negedge clk or negedge reset_n) begin
    if (!reset_n)
      chop <= 1'b0;
    else if (tick == TICK_PHASE_B)
      chop <= 1'b1;
    else if (tick == TICK_PHASE_A)
      chop <= 1'b0;
  end

  (* keep *)
  always_ff @(negedge clk or negedge reset_n) begin
    if (!reset_n)
      demod <= 1'b0;
    else if (tick == TICK_PHASE_B)
      demod <= 1'b1;
    else if (tick == TICK_PHASE_A)
      demod <= 1'b0;
  end

  // mode and codes, loaded at each falling edge in reset and at tick 0.5, where
  // int_reset rises. They have no asynchronous reset, since they must take the
  // inputs. reset_n stays low over at least one falling edge after rst_n rises,
  // so the first window has them even if the clock stood still in reset.
  logic window_mode;
  logic low_next;
  logic low_now;

  // in window mode the thresholds alternate, from the high one
  assign low_next = reset_n && window && window_mode && !low_now;

  always_ff @(negedge clk) begin
    if (!reset_n || tick == TICK_STROBE) begin
      window_mode <= window;
      dac_code    <= low_next ? threshold_low : threshold_high;
    end
  end

  always_ff @(negedge clk or negedge reset_n) begin
    if (!reset_n) begin
      low_now      <= 1'b0;
      ended_window <= 1'b0;
      ended_low    <= 1'b0;
    end else if (tick == TICK_STROBE) begin
      low_now      <= low_next;
      ended_window <= window_mode;
      ended_low    <= low_now;
    end
  end

  // reset_start (0.5 to 1.5) and reset_hold (1.0 to 2.0) overlap, so the
  // or has no glitch at either hand-over
  assign int_reset = reset_start | reset_hold;

endmodule
