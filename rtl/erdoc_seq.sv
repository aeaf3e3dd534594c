`timescale 1ns/1ps

module erdoc_seq (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [2:0] count,
  input  logic       dec,
  input  logic [7:0] threshold_high,
  output logic       chop,
  output logic       demod,
  output logic       int_reset,
  output logic       strobe,
  output logic       trip,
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
  logic [2:0] agree;
  logic [2:0] agree_next;
  logic [2:0] needed;

  assign tick_next = tick + 4'd1;
  assign needed = (count == 3'd0) ? 3'd1 : count;

  always_comb begin
    if (agree != 3'd0 && dec == decision)
      agree_next = (agree == 3'd7) ? agree : agree + 3'd1;
    else
      agree_next = 3'd1;
  end

  // the counter starts at the tick before the window opens, so the first
  // active edge ends int_reset and a whole window runs before the first strobe
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      tick       <= TICK_DECIDE;
      strobe     <= 1'b0;
      reset_hold <= 1'b1;
      decision   <= 1'b0;
      agree      <= 3'd0;
      trip       <= 1'b0;
    end else begin
      tick   <= tick_next;
      strobe <= (tick_next == TICK_STROBE);

      if (tick_next == TICK_DECIDE)
        reset_hold <= 1'b1;
      else if (tick_next == TICK_OPEN)
        reset_hold <= 1'b0;

      if (tick_next == TICK_DECIDE) begin
        decision <= dec;
        agree    <= agree_next;
        if (agree_next >= needed && dec != trip)
          trip <= dec;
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

  // threshold code, loaded at each falling edge in reset and at tick 0.5, where
  // int_reset rises. It has no asynchronous reset, since it must take the input's
  // code. reset_n stays low over at least one falling edge after rst_n rises, so
  // the first window has its code even if the clock stood still in reset.
  always_ff @(negedge clk) begin
    if (!reset_n || tick == TICK_STROBE)
      dac_code <= threshold_high;
  end

  // reset_start (0.5 to 1.5) and reset_hold (1.0 to 2.0) overlap, so the
  // or has no glitch at either hand-over
  assign int_reset = reset_start | reset_hold;

endmodule
