`timescale 1ns/1ps

module tb_erdoc_seq;

  localparam real TICK = 312.5;
  localparam real HALF = TICK / 2.0;
  localparam real PERIOD = 16.0 * TICK;
  localparam int PERIODS = 4;
  localparam int MAX_EVENTS = 256;

  localparam int PATTERN_LENGTH = 34;
  localparam logic [0:PATTERN_LENGTH-1] PATTERN = 34'b1011011110010000110000000011111111;
  localparam logic [0:PATTERN_LENGTH-1] LOW_PATTERN = 34'b0100100010000000011111110100000000;

  logic       clk;
  logic       rst_n;
  logic [2:0] count;
  logic       dec;
  logic       chop;
  logic       demod;
  logic       int_reset;
  logic       strobe;
  logic       trip;
  logic       trip_low;
  logic       window = 1'b0;
  logic [7:0] threshold_low = 8'd0;
  logic       decision;
  logic [7:0] threshold_high;
  logic [7:0] dac_code;

  // icarus 13 reports a concatenation as unknown inside $isunknown, so the
  // outputs are gathered into a vector first
  logic [6:0] outputs;
  assign outputs = {chop, demod, int_reset, strobe, trip, trip_low, decision};

  erdoc_seq dut (
    .clk       (clk),
    .rst_n     (rst_n),
    .count     (count),
    .dec       (dec),
    .threshold_high (threshold_high),
    .threshold_low (threshold_low),
    .window    (window),
    .chop      (chop),
    .demod     (demod),
    .int_reset (int_reset),
    .strobe    (strobe),
    .trip      (trip),
    .trip_low  (trip_low),
    .decision  (decision),
    .dac_code  (dac_code)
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

  // decision, trip and trip_low move only at tick 1, when strobe falls
  real strobe_fall = -1.0;
  always @(negedge strobe) strobe_fall = $realtime;

  integer late_updates = 0;
  always @(decision or trip or trip_low) begin : update_time
    real changed;
    changed = $realtime;
    if (rst_n === 1'b1) begin
      #1;
      if (changed != strobe_fall) begin
        late_updates = late_updates + 1;
        $display("FAIL at %0.3f ns: decision, trip or trip_low moved away from tick 1", changed);
      end
    end
  end

  // threshold code reference, loaded at each falling edge in reset (rst_n low
  // and the two rising edges of the synchroniser) and where int_reset rises.
  // low_expected marks a window of threshold_low, and holds for the window
  // that ends at the next strobe.
  logic [7:0] code_expected = 8'hxx;
  logic       mode_expected = 1'b0;
  logic       low_expected = 1'b0;
  logic       clock_run = 1'b0;
  integer     released_rises = 0;
  real        code_load = -1.0;
  integer     code_mismatches = 0;

  always @(negedge rst_n) released_rises = 0;
  always @(posedge clk) if (rst_n === 1'b1) released_rises = released_rises + 1;

  always @(negedge clk) begin : code_reference
    logic [7:0] sampled;
    logic [7:0] low_sampled;
    logic       window_sampled;
    logic       in_reset;
    logic       reset_before;
    sampled = threshold_high;
    low_sampled = threshold_low;
    window_sampled = window;
    in_reset = rst_n !== 1'b1 || released_rises < 2;
    reset_before = int_reset;
    code_load = $realtime;
    #1;
    if (in_reset) begin
      code_expected = sampled;
      mode_expected = window_sampled;
      low_expected = 1'b0;
    end else if (reset_before === 1'b0 && int_reset === 1'b1) begin
      // window mode alternates, starting from a high window
      low_expected = window_sampled && mode_expected && !low_expected;
      mode_expected = window_sampled;
      code_expected = low_expected ? low_sampled : sampled;
    end
    clock_run = 1'b1;
    if (dac_code !== code_expected) begin
      code_mismatches = code_mismatches + 1;
      $display("FAIL at %0.3f ns: dac_code %h, expected %h", $realtime, dac_code, code_expected);
    end
  end

  always @(dac_code)
    if (clock_run && $realtime != code_load) begin
      code_mismatches = code_mismatches + 1;
      $display("FAIL at %0.3f ns: dac_code moved away from a falling clock edge", $realtime);
    end

  // a code never changes inside a window
  logic [7:0] window_code;
  integer     windows_checked = 0;
  always @(negedge int_reset) window_code = dac_code;
  always @(posedge strobe) begin
    windows_checked = windows_checked + 1;
    if (dac_code !== window_code) begin
      code_mismatches = code_mismatches + 1;
      $display("FAIL at %0.3f ns: dac_code %h at the strobe, %h as the window opened", $realtime,
               dac_code, window_code);
    end
  end

  // code of every window as it opens
  localparam int MAX_WINDOWS = 1024;
  logic [7:0] opened_code [0:MAX_WINDOWS-1];
  integer     opened = 0;
  always @(negedge int_reset) begin
    if (opened < MAX_WINDOWS)
      opened_code[opened] = dac_code;
    opened = opened + 1;
  end

  // no X or Z once the first reset is applied, for dac_code once the clock runs
  logic   reset_seen = 1'b0;
  integer unknown_outputs = 0;
  always @(clk or rst_n) begin
    #1;
    if (reset_seen && ($isunknown(outputs) || (clock_run && $isunknown(dac_code)))) begin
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
    check(trip_low === 1'b0, {where, ": trip_low low"});
    if (clock_run)
      check(dac_code === code_expected, {where, ": dac_code holds the last code loaded"});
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

  // a code set in reset, even after rst_n rises but before the synchroniser's
  // falling edge, reaches the first window
  task automatic code_through_reset();
    rst_n = 1'b0;
    threshold_high = 8'd100;
    repeat (3) @(negedge clk);
    #10;
    check(dac_code === 8'd100, "dac_code follows threshold_high in reset");
    threshold_high = 8'h9c;
    @(negedge clk);
    #10;
    check(dac_code === 8'h9c, "dac_code follows a change of threshold_high in reset");

    @(posedge clk);
    #50;
    rst_n = 1'b1;
    #50;
    threshold_high = 8'd100;
    @(negedge int_reset);
    #1;
    check(dac_code === 8'd100, "the first window after reset has the code set just after release");
    @(posedge strobe);
    check(dac_code === 8'd100, "the first window after reset ends with its code");
  endtask

  // a code set at a tick of the period (from the strobe's rise) takes effect
  // at the next rise of int_reset, at tick 0.5
  task automatic code_change(input real at, input logic [7:0] value);
    logic [7:0] previous;
    @(posedge strobe);
    previous = dac_code;
    check(previous !== value, $sformatf("code %h differs from the one in use", value));
    #(at * TICK);
    threshold_high = value;
    if (at > 2.0) begin
      @(posedge strobe);
      check(dac_code === previous, $sformatf("code %h set at tick %0.2f stays out of its window", value, at));
    end
    @(negedge int_reset);
    #1;
    if (at > 0.5 && at < 2.0) begin
      check(dac_code === previous,
            $sformatf("code %h set at tick %0.2f, in int_reset, waits a period", value, at));
      @(negedge int_reset);
      #1;
    end
    check(dac_code === value, $sformatf("code %h set at tick %0.2f in use from the next window", value, at));
  endtask

  // window mode in reset keeps threshold_high on dac_code. Window set just
  // after release, before the synchroniser's falling edge, still makes the
  // first window a high one and the second a low one.
  task automatic window_through_reset();
    integer first;
    rst_n = 1'b0;
    window = 1'b1;
    threshold_high = 8'd100;
    threshold_low = 8'h9c;
    repeat (3) @(negedge clk);
    #10;
    check(dac_code === 8'd100, "dac_code holds threshold_high in reset in window mode");
    threshold_low = 8'hc0;
    @(negedge clk);
    #10;
    check(dac_code === 8'd100, "a change of threshold_low in reset stays off dac_code");

    window = 1'b0;
    @(posedge clk);
    #50;
    rst_n = 1'b1;
    #50;
    window = 1'b1;
    threshold_low = 8'h9c;
    first = opened;
    repeat (4) @(posedge strobe);
    for (int j = 0; j < 4; j++)
      check(opened_code[first + j] === ((j % 2 == 1) ? 8'h9c : 8'd100),
            $sformatf("window %0d after reset has code %h", j, opened_code[first + j]));
  endtask

  // wait for a strobe that ends a window of threshold_high
  task automatic align_high();
    @(posedge strobe);
    if (dac_code === threshold_low)
      @(posedge strobe);
    check(dac_code !== threshold_low, "a strobe found that ends a high window");
  endtask

  // low flags of the four windows from tick 2 of this period
  task automatic windows_low(input integer first, output logic [0:3] low);
    for (int j = 0; j < 4; j++)
      low[j] = (opened_code[first + j] === threshold_low);
  endtask

  // window changed at a tick of the period (from the strobe's rise), loaded
  // at the next tick 0.5, after a high window
  task automatic mode_change(input real at, input logic value);
    integer     first;
    logic [0:3] expected;
    logic [0:3] low;
    align_high();
    check(window !== value, $sformatf("window %b differs from the mode in use", value));
    first = opened;
    #(at * TICK);
    window = value;
    if (value)
      expected = (at < 0.5) ? 4'b0101 : 4'b0010;
    else
      expected = (at < 0.5) ? 4'b0000 : 4'b1000;
    repeat (4) @(posedge strobe);
    windows_low(first, low);
    check(low === expected, $sformatf("window set to %b at tick %0.2f: windows low %b, expected %b",
                                      value, at, low, expected));
  endtask

  // window low from tick fall to tick rise of one period, after a high window
  task automatic mode_pulse(input real fall, input real rise, input logic [0:3] expected);
    integer     first;
    logic [0:3] low;
    align_high();
    first = opened;
    #(fall * TICK);
    window = 1'b0;
    #((rise - fall) * TICK);
    window = 1'b1;
    repeat (4) @(posedge strobe);
    windows_low(first, low);
    check(low === expected, $sformatf("window low from tick %0.2f to %0.2f: windows low %b, expected %b",
                                      fall, rise, low, expected));
  endtask

  // threshold_low changed at a tick of the period, after a high window, so
  // the first window is a low one loaded at tick 0.5
  task automatic low_code_change(input real at, input logic [7:0] value);
    integer     first;
    logic [7:0] previous;
    align_high();
    previous = threshold_low;
    check(previous !== value && threshold_high !== value,
          $sformatf("threshold_low %h differs from both codes in use", value));
    first = opened;
    #(at * TICK);
    threshold_low = value;
    repeat (3) @(posedge strobe);
    check(opened_code[first] === ((at < 0.5) ? value : previous),
          $sformatf("threshold_low %h set at tick %0.2f: low window of this period has %h",
                    value, at, opened_code[first]));
    check(opened_code[first + 1] === threshold_high,
          $sformatf("threshold_low %h set at tick %0.2f: the next window is a high one", value, at));
    check(opened_code[first + 2] === value,
          $sformatf("threshold_low %h set at tick %0.2f: the second low window has %h",
                    value, at, opened_code[first + 2]));
  endtask

  // window-mode debounce, from a high window after reset. High windows take
  // PATTERN and low windows LOW_PATTERN, each against its own history.
  logic low_history [0:PATTERN_LENGTH-1];

  task automatic run_window(input logic [2:0] setting);
    real    tick2;
    integer needed;
    integer index;
    logic   low;
    logic   trip_expected;
    logic   trip_low_expected;
    logic   agree;

    needed = (setting == 3'd0) ? 1 : setting;
    trip_expected = 1'b0;
    trip_low_expected = 1'b0;
    count = setting;
    dec = 1'b0;
    window = 1'b1;
    threshold_high = 8'd20;
    threshold_low = -8'sd20;

    rst_n = 1'b0;
    #100;
    check_reset_state($sformatf("window mode, count %0d", setting));
    release_reset(tick2);

    for (int i = 0; i < 2 * PATTERN_LENGTH; i++) begin
      low = (i % 2 == 1);
      index = i / 2;
      @(posedge strobe);
      check(dac_code === (low ? threshold_low : threshold_high),
            $sformatf("window mode, count %0d: window %0d has code %h", setting, i, dac_code));
      #20;
      dec = low ? LOW_PATTERN[index] : PATTERN[index];
      @(negedge strobe);
      #1;

      if (low) begin
        low_history[index] = dec;
        if (index + 1 >= needed) begin
          agree = 1'b1;
          for (int j = index - needed + 1; j <= index; j++)
            if (low_history[j] !== dec)
              agree = 1'b0;
          if (agree)
            trip_low_expected = !dec;
        end
      end else begin
        history[index] = dec;
        if (index + 1 >= needed) begin
          agree = 1'b1;
          for (int j = index - needed + 1; j <= index; j++)
            if (history[j] !== dec)
              agree = 1'b0;
          if (agree)
            trip_expected = dec;
        end
      end

      check(decision === dec, $sformatf("window mode, count %0d: decision %0d registered", setting, i));
      check(trip === trip_expected,
            $sformatf("window mode, count %0d: trip %b after decision %0d", setting, trip, i));
      check(trip_low === trip_low_expected,
            $sformatf("window mode, count %0d: trip_low %b after decision %0d", setting, trip_low, i));
    end
  endtask

  // dec follows the window that has just ended, 0 after a low window and 1
  // after any other
  logic split_decisions = 1'b0;
  always @(posedge strobe)
    if (split_decisions) begin
      #20;
      dec = !low_expected;
    end

  // window cleared at a tick of the period at count 1, with trip and
  // trip_low high. Any decision that reached the other threshold's run would
  // clear one of them early. ending_low selects the window ending at the
  // strobe the tick is counted from.
  task automatic window_off(input real at, input logic ending_low);
    integer start;
    integer fall;
    count = 3'd1;
    window = 1'b1;
    repeat (4) @(negedge strobe);
    #1;
    check(trip === 1'b1 && trip_low === 1'b1, "trip and trip_low high before window falls");

    @(posedge strobe);
    if (low_expected !== ending_low)
      @(posedge strobe);
    #(at * TICK);
    window = 1'b0;

    // tick 1 of this period is period 0
    start = (at < 1.0) ? 0 : 1;
    fall = (at < 0.5) ? 1 : 2;
    for (int period = start; period < start + 3; period++) begin
      @(negedge strobe);
      #1;
      check(trip === 1'b1, $sformatf("window cleared at tick %0.2f: trip kept at period %0d", at, period));
      check(trip_low === (period < fall),
            $sformatf("window cleared at tick %0.2f after a %0s window: trip_low %b at tick 1 of period %0d",
                      at, ending_low ? "low" : "high", trip_low, period));
    end
  endtask

  // trip's run goes on across a change of mode, and a single-mode window
  // clears the low run, at count 3 with split decisions. Window 3 is the
  // single-mode one, windows 1, 5, 7 and 9 are low.
  task automatic mode_runs();
    real tick2;
    count = 3'd3;
    window = 1'b1;
    rst_n = 1'b0;
    #100;
    release_reset(tick2);
    for (int i = 0; i < 10; i++) begin
      @(negedge strobe);
      #1;
      check(trip === (i >= 3), $sformatf("mode change at count 3: trip %b after window %0d", trip, i));
      check(trip_low === (i >= 9),
            $sformatf("mode change at count 3: trip_low %b after window %0d", trip_low, i));
      if (i == 1 || i == 2) begin
        #(8.25 * TICK);
        window = (i == 2);
      end
    end
  endtask

  initial begin : main
    real tick2;
    real first_strobe;
    real last;

    rst_n = 1'b0;
    count = 3'd1;
    dec = 1'b0;
    threshold_high = 8'h3c;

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

    // threshold code
    code_through_reset();
    code_change(0.25, 8'h01);
    code_change(0.75, 8'h7f);
    code_change(1.25, 8'h80);
    code_change(1.75, 8'hff);
    code_change(2.25, 8'h55);
    code_change(9.25, 8'haa);
    code_change(15.75, 8'h00);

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

    // window mode codes
    window_through_reset();
    mode_change(0.25, 1'b0);
    mode_change(0.25, 1'b1);
    mode_change(0.75, 1'b0);
    mode_change(0.75, 1'b1);
    mode_change(1.25, 1'b0);
    mode_change(1.25, 1'b1);
    mode_change(1.75, 1'b0);
    mode_change(1.75, 1'b1);
    mode_change(2.25, 1'b0);
    mode_change(2.25, 1'b1);
    mode_change(9.25, 1'b0);
    mode_change(9.25, 1'b1);
    mode_change(15.75, 1'b0);
    mode_change(15.75, 1'b1);
    mode_pulse(0.25, 0.75, 4'b0010);
    mode_pulse(0.75, 15.75, 4'b1010);
    mode_pulse(1.25, 1.75, 4'b1010);
    low_code_change(0.25, 8'h80);
    low_code_change(0.75, 8'h7f);
    low_code_change(1.25, 8'h01);
    low_code_change(2.25, 8'hff);
    low_code_change(9.25, 8'h9c);
    low_code_change(15.75, 8'hc0);

    // window mode debounce
    run_window(3'd0);
    run_window(3'd1);
    run_window(3'd3);

    // window cleared with trip_low high
    split_decisions = 1'b1;
    window_off(0.25, 1'b0);
    window_off(0.25, 1'b1);
    window_off(0.75, 1'b0);
    window_off(0.75, 1'b1);
    window_off(1.50, 1'b0);
    window_off(1.50, 1'b1);
    window_off(9.25, 1'b0);
    window_off(9.25, 1'b1);
    window_off(15.90, 1'b0);
    window_off(15.90, 1'b1);

    // runs across a change of mode
    mode_runs();
    split_decisions = 1'b0;

    run_window(3'd7);

    // asynchronous reset with trip and trip_low set by the last run
    #700;
    check(trip === 1'b1 && trip_low === 1'b1, "trip and trip_low high before reset");
    rst_n = 1'b0;
    #1;
    check_reset_state("reset asserted with trip and trip_low high");

    check(late_updates == 0, "decision, trip and trip_low move only at tick 1");
    check(unknown_outputs == 0, "no unknown output after reset");
    check(code_mismatches == 0, "dac_code loads at each falling edge in reset and at tick 0.5 alone");
    check(windows_checked > 40, $sformatf("%0d windows checked for a steady code", windows_checked));
    check(opened <= MAX_WINDOWS, $sformatf("%0d windows opened, %0d logged", opened, MAX_WINDOWS));

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1);
    $finish;
  end

endmodule
