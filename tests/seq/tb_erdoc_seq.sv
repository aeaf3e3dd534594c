`timescale 1ns/1ps

module tb_erdoc_seq;

  localparam real TICK = 312.5;
  localparam real HALF = TICK / 2.0;
  localparam real PERIOD = 16.0 * TICK;
  localparam int PERIODS = 4;
  localparam int MAX_EVENTS = 256;

  localparam int PATTERN_LENGTH = 34;
  localparam logic [0:PATTERN_LENGTH-1] PATTERN = 34'b1011011110010000110000000011111111;

  logic       clk;
  logic       rst_n;
  logic [2:0] count;
  logic       dec;
  logic       chop;
  logic       demod;
  logic       int_reset;
  logic       strobe;
  logic       trip;
  logic       decision;

  // icarus 13 reports a concatenation as unknown inside $isunknown, so the
  // outputs are gathered into a vector first
  logic [5:0] outputs;
  assign outputs = {chop, demod, int_reset, strobe, trip, decision};

  erdoc_seq dut (
    .clk       (clk),
    .rst_n     (rst_n),
    .count     (count),
    .dec       (dec),
    .chop      (chop),
    .demod     (demod),
    .int_reset (int_reset),
    .strobe    (strobe),
    .trip      (trip),
    .decision  (decision)
  );

  integer passed = 0;
  integer failed = 0;

  task automatic check(input logic ok, input string what);
    if (ok === 1'b1) begin
      passed = passed + 1;
    end else begin
      failed = failed + 1;
      $display("FAIL at %0.3f ns: %s", $realtime, what);
    end
  endtask

  // clock
  initial begin
    clk = 1'b0;
    forever #(HALF) clk = ~clk;
  end

  // edge log of the timing outputs, ids 0 to 3
  localparam int CHOP = 0;
  localparam int DEMOD = 1;
  localparam int INT_RESET = 2;
  localparam int STROBE = 3;

  logic   logging = 1'b0;
  real    log_time [0:MAX_EVENTS-1];
  integer log_signal [0:MAX_EVENTS-1];
  logic   log_value [0:MAX_EVENTS-1];
  integer log_count = 0;

  task automatic record(input integer signal, input logic value);
    if (logging && log_count < MAX_EVENTS) begin
      log_time[log_count] = $realtime;
      log_signal[log_count] = signal;
      log_value[log_count] = value;
      log_count = log_count + 1;
    end
  endtask

  always @(chop)      record(CHOP, chop);
  always @(demod)     record(DEMOD, demod);
  always @(int_reset) record(INT_RESET, int_reset);
  always @(strobe)    record(STROBE, strobe);

  // decision and trip move only at tick 1, when strobe falls
  real strobe_fall = -1.0;
  always @(negedge strobe) strobe_fall = $realtime;

  integer late_updates = 0;
  always @(decision or trip) begin : update_time
    real changed;
    changed = $realtime;
    if (rst_n === 1'b1) begin
      #1;
      if (changed != strobe_fall) begin
        late_updates = late_updates + 1;
        $display("FAIL at %0.3f ns: decision or trip moved away from tick 1", changed);
      end
    end
  end

  // no X or Z once the first reset is applied
  logic   reset_seen = 1'b0;
  integer unknown_outputs = 0;
  always @(clk or rst_n) begin
    #1;
    if (reset_seen && $isunknown(outputs)) begin
      unknown_outputs = unknown_outputs + 1;
      $display("FAIL at %0.3f ns: output unknown", $realtime);
    end
  end

  task automatic check_reset_state(input string where);
    check(!$isunknown(outputs),
          {where, ": outputs known in reset"});
    check(chop === 1'b0 && demod === 1'b0, {where, ": chop and demod in phase A"});
    check(int_reset === 1'b1, {where, ": int_reset high"});
    check(strobe === 1'b0, {where, ": strobe low"});
    check(trip === 1'b0 && decision === 1'b0, {where, ": trip and decision low"});
  endtask

  // release between clock edges, return the third rising edge after it
  task automatic release_reset(output real tick2);
    @(posedge clk);
    #50;
    rst_n = 1'b1;
    repeat (3) @(posedge clk);
    tick2 = $realtime;
  endtask

  // expected edges
  real  expect_time [0:MAX_EVENTS-1];
  logic expect_value [0:MAX_EVENTS-1];
  integer expect_count;

  task automatic add_expected(input real at, input logic value, input real last);
    if (at <= last) begin
      expect_time[expect_count] = at;
      expect_value[expect_count] = value;
      expect_count = expect_count + 1;
    end
  endtask

  task automatic build_expected(input integer signal, input real tick2, input real last);
    real strobe_at;
    expect_count = 0;
    if (signal == INT_RESET)
      add_expected(tick2, 1'b0, last);
    for (int k = 0; k < PERIODS + 1; k++) begin
      strobe_at = tick2 + 14.0 * TICK + k * PERIOD;
      case (signal)
        CHOP, DEMOD: begin
          add_expected(strobe_at - 10.5 * TICK, 1'b1, last);
          add_expected(strobe_at - 3.5 * TICK, 1'b0, last);
        end
        INT_RESET: begin
          add_expected(strobe_at + 0.5 * TICK, 1'b1, last);
          add_expected(strobe_at + 2.0 * TICK, 1'b0, last);
        end
        STROBE: begin
          add_expected(strobe_at, 1'b1, last);
          add_expected(strobe_at + TICK, 1'b0, last);
        end
      endcase
    end
  endtask

  task automatic compare_edges(input integer signal, input string name, input real tick2,
                               input real last);
    integer seen;
    integer mismatches;
    build_expected(signal, tick2, last);
    seen = 0;
    mismatches = 0;
    for (int i = 0; i < log_count; i++) begin
      if (log_signal[i] == signal && log_time[i] <= last) begin
        if (seen >= expect_count) begin
          mismatches = mismatches + 1;
          $display("  %s: extra edge to %b at %0.3f ns", name, log_value[i], log_time[i]);
        end else if (log_value[i] !== expect_value[seen] ||
                     log_time[i] - expect_time[seen] > 0.001 ||
                     expect_time[seen] - log_time[i] > 0.001) begin
          mismatches = mismatches + 1;
          $display("  %s: edge to %b at %0.3f ns, expected %b at %0.3f ns", name,
                   log_value[i], log_time[i], expect_value[seen], expect_time[seen]);
        end
        seen = seen + 1;
      end
    end
    check(seen == expect_count, $sformatf("%s: %0d edges, expected %0d", name, seen, expect_count));
    check(mismatches == 0, $sformatf("%s: edge times follow the event table", name));
  endtask

  // debounce run against a reference that looks back over the history
  logic history [0:PATTERN_LENGTH-1];

  task automatic run_debounce(input logic [2:0] setting);
    real    tick2;
    integer needed;
    logic   trip_expected;
    logic   agree;

    needed = (setting == 3'd0) ? 1 : setting;
    trip_expected = 1'b0;
    count = setting;
    dec = 1'b0;

    rst_n = 1'b0;
    #100;
    check_reset_state($sformatf("count %0d", setting));
    release_reset(tick2);

    for (int i = 0; i < PATTERN_LENGTH; i++) begin
      @(posedge strobe);
      #20;
      dec = PATTERN[i];
      @(negedge strobe);
      #1;
      history[i] = PATTERN[i];
      if (i + 1 >= needed) begin
        agree = 1'b1;
        for (int j = i - needed + 1; j <= i; j++)
          if (history[j] !== history[i])
            agree = 1'b0;
        if (agree)
          trip_expected = history[i];
      end
      check(decision === PATTERN[i], $sformatf("count %0d, decision %0d registered", setting, i));
      check(trip === trip_expected, $sformatf("count %0d, trip after decision %0d", setting, i));
    end
  endtask

  initial begin : main
    real tick2;
    real first_strobe;
    real last;

    rst_n = 1'b0;
    count = 3'd1;
    dec = 1'b0;

    // reset state, before and after clock edges
    #1;
    reset_seen = 1'b1;
    check_reset_state("before the first clock edge");
    repeat (5) @(negedge clk);
    #10;
    check_reset_state("after five clocks in reset");

    // event table over a few periods after release
    logging = 1'b1;
    release_reset(tick2);
    #1;
    check(int_reset === 1'b0, "int_reset falls on the third rising edge after release");
    last = tick2 + 14.0 * TICK + (PERIODS - 1) * PERIOD + 15.0 * TICK;
    #(last + 10.0 - $realtime);
    logging = 1'b0;

    first_strobe = -1.0;
    for (int i = log_count - 1; i >= 0; i--)
      if (log_signal[i] == STROBE && log_value[i] === 1'b1)
        first_strobe = log_time[i];
    check(first_strobe - tick2 > 14.0 * TICK - 0.001 && first_strobe - tick2 < 14.0 * TICK + 0.001,
          "first strobe ends a whole window after release");

    compare_edges(CHOP, "chop", tick2, last);
    compare_edges(DEMOD, "demod", tick2, last);
    compare_edges(INT_RESET, "int_reset", tick2, last);
    compare_edges(STROBE, "strobe", tick2, last);

    // asynchronous reset in phase B
    @(posedge chop);
    #40;
    rst_n = 1'b0;
    #1;
    check_reset_state("reset asserted in phase B");

    // debounce
    run_debounce(3'd0);
    run_debounce(3'd1);
    run_debounce(3'd3);
    run_debounce(3'd7);

    // asynchronous reset with trip set, after the last run left it high
    #700;
    check(trip === 1'b1, "trip high before reset");
    rst_n = 1'b0;
    #1;
    check_reset_state("reset asserted with trip high");

    check(late_updates == 0, "decision and trip move only at tick 1");
    check(unknown_outputs == 0, "no unknown output after reset");

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1);
    $finish;
  end

endmodule
