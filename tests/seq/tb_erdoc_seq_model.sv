`timescale 1ns/1ps

module tb_erdoc_seq_model;

  localparam real TICK = 312.5;
  localparam real HALF = TICK / 2.0;
  localparam real SMALL = 200e-6;
  localparam real LARGE = 1e-3;
  localparam real LSB = 10e-6;

  // strobe at half tick 0, int_reset from 1 to 4, phase B from 11 to 25
  localparam int HALVES = 32;
  localparam int OPEN_HALF = 4;
  localparam int DECIDE_HALF = 2;

  // a step inside a window is decided by the next whole window at the latest,
  // whose decision is registered at tick 1 of the period after it
  localparam real STEP_DEADLINE = 33.0;
  localparam real WINDOW_START = 2.0;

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
  logic       window_mode = 1'b0;
  logic [7:0] threshold_low = 8'd0;
  logic       decision;
  logic [7:0] threshold_high = 8'd0;
  logic [7:0] dac_code;
  real        vin = 0.0;

  // icarus 13 reports a concatenation as unknown inside $isunknown, so the
  // outputs are gathered into a vector first
  logic [6:0] outputs;
  assign outputs = {chop, demod, int_reset, strobe, trip, trip_low, decision};

  erdoc_seq sequencer (
    .clk       (clk),
    .rst_n     (rst_n),
    .count     (count),
    .dec       (dec),
    .threshold_high (threshold_high),
    .threshold_low (threshold_low),
    .window    (window_mode),
    .chop      (chop),
    .demod     (demod),
    .int_reset (int_reset),
    .strobe    (strobe),
    .trip      (trip),
    .trip_low  (trip_low),
    .decision  (decision),
    .dac_code  (dac_code)
  );

  erdoc_model model (
    .vin       (vin),
    .chop      (chop),
    .demod     (demod),
    .int_reset (int_reset),
    .strobe    (strobe),
    .code      (dac_code),
    .dec       (dec)
  );

  integer failures = 0;
  integer unknown_outputs = 0;

  task automatic check(input logic ok, input string what);
    if (ok !== 1'b1) begin
      failures = failures + 1;
      $display("FAIL at %0.3f ns: %s", $realtime, what);
    end
  endtask

  // clock
  initial begin
    clk = 1'b0;
    forever #(HALF) clk = ~clk;
  end

  // reference sequencer
  logic   reset_seen = 1'b0;
  logic   active = 1'b0;
  integer released_edges = 0;
  integer half = 0;
  real    edge_time = -1.0;
  real    reset_time = -1.0;
  real    decide_time = -1.0;
  logic   pending = 1'b0;
  event   decided;

  logic   trip_expected = 1'b0;
  logic   trip_low_expected = 1'b0;
  logic   decision_expected = 1'b0;
  logic   history [0:7];
  logic   low_history [0:7];
  integer decisions = 0;
  integer low_decisions = 0;

  // mode and threshold of the window loaded at the last tick 0.5, and of the
  // window open since tick 2, which is decided at the next tick 1
  logic   mode_expected = 1'b0;
  logic   low_expected = 1'b0;
  logic   window_single = 1'b1;
  logic   window_low = 1'b0;

  always @(negedge rst_n) begin
    reset_time = $realtime;
    active = 1'b0;
    released_edges = 0;
    trip_expected = 1'b0;
    trip_low_expected = 1'b0;
    decision_expected = 1'b0;
    decisions = 0;
    low_decisions = 0;
  end

  // trip follows a decision once the latest needed decisions all agree with
  // it, trip_low the inverse of a low window's decision. Each threshold counts
  // its own windows, and a single-mode window clears trip_low and its run.
  task automatic register_decision(input logic value);
    integer needed;
    integer run;
    needed = (count == 3'd0) ? 1 : count;

    if (window_low) begin
      for (int i = 7; i > 0; i--)
        low_history[i] = low_history[i - 1];
      low_history[0] = value;
      low_decisions = low_decisions + 1;
      run = 0;
      while (run < low_decisions && run < 8 && low_history[run] === value)
        run = run + 1;
      if (run >= needed)
        trip_low_expected = !value;
    end else begin
      for (int i = 7; i > 0; i--)
        history[i] = history[i - 1];
      history[0] = value;
      decisions = decisions + 1;
      run = 0;
      while (run < decisions && run < 8 && history[run] === value)
        run = run + 1;
      if (run >= needed)
        trip_expected = value;
      if (window_single) begin
        low_decisions = 0;
        trip_low_expected = 1'b0;
      end
    end

    decision_expected = value;
    decide_time = $realtime;
    pending = 1'b1;
  endtask

  logic [7:0] code_expected = 8'hxx;
  logic [7:0] window_code = 8'd0;
  logic       clock_run = 1'b0;

  always @(posedge clk) begin
    edge_time = $realtime;
    if (rst_n === 1'b1) begin
      if (active) begin
        half = (half + 1) % HALVES;
      end else begin
        released_edges = released_edges + 1;
        if (released_edges == 3) begin
          active = 1'b1;
          half = OPEN_HALF;
        end
      end
      if (active && half == DECIDE_HALF)
        register_decision(dec);
      if (active && half == OPEN_HALF) begin
        window_code = code_expected;
        window_low = low_expected;
        window_single = !mode_expected;
      end
    end
  end

  // the code and mode load at each falling edge in reset, which lasts to the
  // second rising edge after release, and at tick 0.5. Window mode alternates
  // from a high window after reset or single mode.
  always @(negedge clk) begin
    edge_time = $realtime;
    if (active)
      half = (half + 1) % HALVES;
    if (rst_n !== 1'b1 || released_edges < 2) begin
      code_expected = threshold_high;
      mode_expected = window_mode;
      low_expected = 1'b0;
    end else if (active && half == 1) begin
      low_expected = window_mode && mode_expected && !low_expected;
      mode_expected = window_mode;
      code_expected = low_expected ? threshold_low : threshold_high;
    end
    clock_run = 1'b1;
  end

  function automatic real threshold(input logic [7:0] code);
    return $signed(code) * LSB;
  endfunction

  // {chop, demod, int_reset, strobe}
  function automatic logic [3:0] timing_expected();
    logic phase_b;
    if (!active)
      return 4'b0010;
    phase_b = (half >= 11 && half < 25);
    return {phase_b, phase_b, half >= 1 && half < OPEN_HALF, half < 2};
  endfunction

  // level checks after every clock edge
  always @(clk) begin : sample
    logic [3:0] expected;
    #1;
    if (reset_seen) begin
      if ($isunknown(outputs) || (clock_run && $isunknown(dac_code))) begin
        unknown_outputs = unknown_outputs + 1;
        $display("FAIL at %0.3f ns: output unknown", $realtime);
      end
      expected = timing_expected();
      if (active)
        check({chop, demod, int_reset, strobe} === expected,
              $sformatf("chop, demod, int_reset, strobe are %b%b%b%b, expected %b at tick %0.1f",
                        chop, demod, int_reset, strobe, expected, half / 2.0));
      else
        check({chop, demod, int_reset, strobe} === expected,
              $sformatf("chop, demod, int_reset, strobe are %b%b%b%b, expected %b in reset",
                        chop, demod, int_reset, strobe, expected));
      if (clock_run)
        check(dac_code === code_expected,
              $sformatf("dac_code %h, expected %h", dac_code, code_expected));
      check(decision === decision_expected,
            $sformatf("decision %b, expected %b", decision, decision_expected));
      check(trip === trip_expected,
            $sformatf("trip %b, expected %b after %0d decisions at count %0d",
                      trip, trip_expected, decisions, count));
      check(trip_low === trip_low_expected,
            $sformatf("trip_low %b, expected %b after %0d low decisions at count %0d",
                      trip_low, trip_low_expected, low_decisions, count));
    end
    if (pending) begin
      pending = 1'b0;
      -> decided;
    end
  end

  // edges only on a clock edge or the reset, trip and decision only at tick 1
  always @(chop or demod or int_reset or strobe or dac_code)
    if (reset_seen)
      check($realtime == edge_time || $realtime == reset_time,
            "timing output moved between clock edges");

  real trip_change = -1.0;
  real trip_low_change = -1.0;
  always @(trip or trip_low or decision) begin
    if (reset_seen)
      check($realtime == decide_time || $realtime == reset_time,
            "trip, trip_low or decision moved away from tick 1");
  end
  always @(trip) trip_change = $realtime;
  always @(trip_low) trip_low_change = $realtime;

  // every window lasts 14 ticks, the first after a reset too
  real window_open = -1.0;
  always @(negedge int_reset) window_open = $realtime;
  always @(posedge strobe) begin
    if (reset_seen)
      check(window_open >= 0.0 && $realtime - window_open > 14.0 * TICK - 0.001 &&
            $realtime - window_open < 14.0 * TICK + 0.001,
            $sformatf("strobe %0.3f ns after the window opened", $realtime - window_open));
    window_open = -1.0;
  end

  task automatic check_reset_state(input string where);
    check(chop === 1'b0 && demod === 1'b0 && int_reset === 1'b1 && strobe === 1'b0 &&
          trip === 1'b0 && trip_low === 1'b0 && decision === 1'b0,
          $sformatf("%s: outputs %b, expected the reset state 0010000", where, outputs));
  endtask

  // reset with a new count, released between clock edges
  task automatic restart(input logic [2:0] setting);
    rst_n = 1'b0;
    count = setting;
    #1;
    check_reset_state($sformatf("reset for count %0d", setting));
    repeat (3) @(posedge clk);
    #50;
    rst_n = 1'b1;
  endtask

  // one whole window at a level, called in reset or just after a decision
  task automatic window(input real level);
    real trip_point;
    vin = level;
    @(decided);
    trip_point = threshold(window_code);
    if (level != trip_point)
      check(decision_expected === (level > trip_point),
            $sformatf("whole window at %0.0f uV, code %0d, decided %b", level * 1e6,
                      $signed(window_code), decision_expected));
  endtask

  // windows at one level, trip must change at window change_at alone (-1 never)
  task automatic hold(input real level, input integer windows, input integer change_at);
    logic previous;
    for (int i = 0; i < windows; i++) begin
      previous = trip;
      window(level);
      check((trip !== previous) === (i == change_at),
            $sformatf("count %0d at %0.0f uV: trip %b after window %0d of %0d, change expected at %0d",
                      count, level * 1e6, trip, i + 1, windows, change_at + 1));
    end
  endtask

  task automatic debounce(input logic [2:0] setting, input real level);
    integer needed;
    needed = (setting == 3'd0) ? 1 : setting;
    restart(setting);

    // stay above, then a short run below
    hold(level, needed + 3, needed - 1);
    if (needed > 1) begin
      hold(-level, needed - 1, -1);
      hold(level, 1, -1);
    end

    // stay below, then a short run above
    hold(-level, needed + 3, needed - 1);
    if (needed > 1) begin
      hold(level, needed - 1, -1);
      hold(-level, 1, -1);
    end

    // alternate every period
    for (int i = 0; i < 2 * needed + 2; i++)
      hold((i % 2 == 0) ? level : -level, 1, (needed == 1) ? 0 : -1);
  endtask

  // reset asserted at a tick of this period (the next one at or before tick 1),
  // held, released, then one whole window, called just after a decision
  task automatic reset_inside(input real at, input real level);
    integer needed;
    needed = (count == 3'd0) ? 1 : count;
    vin = level;
    #(((at > 1.0) ? at - 1.0 : at + 15.0) * TICK - 1.0);
    rst_n = 1'b0;
    #1;
    check_reset_state($sformatf("reset asserted at tick %0.2f", at));
    #(2.3 * TICK);
    check_reset_state($sformatf("reset held from tick %0.2f", at));
    @(posedge clk);
    #70;
    rst_n = 1'b1;
    hold(level, 1, (needed == 1 && level > 0.0) ? 0 : -1);
  endtask

  // step inside a window at count 1, from a trip on the old side
  real worst_latency = 0.0;
  real worst_at = 0.0;
  integer late_windows = 0;

  task automatic step(input real from, input real to, input real at);
    real step_time;
    real latency;
    logic first;
    window(from);
    window(from);
    check(trip === (from > 0.0), $sformatf("trip settled at %0.0f uV before the step", from * 1e6));

    #((at - 1.0) * TICK - 1.0);
    vin = to;
    step_time = $realtime;
    @(decided);
    first = decision_expected;
    if (first !== (to > 0.0))
      late_windows = late_windows + 1;
    @(decided);
    check(decision_expected === (to > 0.0),
          $sformatf("step from %0.0f to %0.0f uV at tick %0.2f: next whole window decided %b",
                    from * 1e6, to * 1e6, at, decision_expected));
    check(trip === (to > 0.0),
          $sformatf("step from %0.0f to %0.0f uV at tick %0.2f: trip %b after the next whole window",
                    from * 1e6, to * 1e6, at, trip));

    latency = trip_change - step_time;
    check(trip_change > step_time && latency <= (STEP_DEADLINE - at) * TICK + 0.001,
          $sformatf("step from %0.0f to %0.0f uV at tick %0.2f: latency %0.3f us over %0.3f us",
                    from * 1e6, to * 1e6, at, latency * 1e-3, (STEP_DEADLINE - at) * TICK * 1e-3));
    if (latency > worst_latency) begin
      worst_latency = latency;
      worst_at = at;
    end
  endtask

  // decisions from window noise around the trip point
  task automatic noisy(input logic [2:0] setting, input integer windows);
    integer highs;
    integer changes;
    logic previous;
    restart(setting);
    model.noisy = 1'b1;
    highs = 0;
    changes = 0;
    for (int i = 0; i < windows; i++) begin
      previous = trip;
      window(0.0);
      highs = highs + decision_expected;
      changes = changes + (trip !== previous);
    end
    $display("noise at 0 uV, count %0d: %0d of %0d decisions high, %0d trip changes",
             setting, highs, windows, changes);
    model.noisy = 1'b0;

    // the run after the noise may start inside a run of agreeing decisions
    for (int i = 0; i < setting; i++)
      window(LARGE);
    check(trip === 1'b1, $sformatf("count %0d: trip high after the noise and %0d windows above",
                                   setting, setting));
    for (int i = 0; i < setting; i++)
      window(-LARGE);
    check(trip === 1'b0, $sformatf("count %0d: trip low after %0d windows below", setting, setting));
  endtask

  // reset released with a code. The first window must already decide against
  // the code's threshold, so an input between zero and the threshold never
  // moves trip, and one beyond it moves trip at the first decision.
  integer wrong_trips = 0;
  logic   trip_watch = 1'b0;
  logic   trip_watched = 1'b0;
  always @(trip)
    if (trip_watch && trip !== trip_watched) begin
      wrong_trips = wrong_trips + 1;
      $display("FAIL at %0.3f ns: trip moved to %b with the input inside the threshold", $realtime, trip);
    end

  task automatic code_at_release(input logic [7:0] code, input real level, input integer windows);
    threshold_high = code;
    restart(3'd1);
    trip_watched = (level > threshold(code));
    trip_watch = !trip_watched;
    hold(level, windows, trip_watched ? 0 : -1);
    trip_watch = 1'b0;
  endtask

  // code changed at a tick of the period, counted from the strobe's rise, at
  // count 1, called just after a decision. The first window with the new code
  // is the first to open after a rise of int_reset that follows the change.
  task automatic code_step(input real at, input logic [7:0] code, input real level);
    integer old_windows;
    logic   previous;
    window(level);
    window(level);
    check(trip === (level > threshold(dac_code)),
          $sformatf("trip settled at %0.0f uV with code %0d", level * 1e6, $signed(dac_code)));

    old_windows = (at > 0.5 && at < 1.0) ? 2 : 1;
    #(((at >= 1.0) ? at - 1.0 : at + 15.0) * TICK - 1.0);
    threshold_high = code;
    for (int i = 0; i <= old_windows; i++) begin
      previous = trip;
      window(level);
      check((trip !== previous) === (i == old_windows),
            $sformatf("code %0d set at tick %0.2f: trip %b after window %0d, change expected after window %0d",
                      $signed(code), at, trip, i + 1, old_windows + 1));
    end
  endtask

  // index of the n-th window of threshold_low (low) or threshold_high from
  // the next one, in window mode and just after a decision or a release
  function automatic integer nth(input integer n, input logic low);
    return (low === low_expected) ? 2 * n - 2 : 2 * n - 1;
  endfunction

  // windows in window mode, at high_level in windows of threshold_high and
  // at low_level in those of threshold_low. trip and trip_low must change at
  // windows trip_at and low_at alone (-1 never).
  task automatic hold_split(input real high_level, input real low_level, input integer windows,
                            input integer trip_at, input integer low_at);
    logic previous;
    logic previous_low;
    for (int i = 0; i < windows; i++) begin
      previous = trip;
      previous_low = trip_low;
      window(low_expected ? low_level : high_level);
      check((trip !== previous) === (i == trip_at),
            $sformatf("count %0d at %0.0f/%0.0f uV: trip %b after window %0d of %0d, change expected at %0d",
                      count, high_level * 1e6, low_level * 1e6, trip, i + 1, windows, trip_at + 1));
      check((trip_low !== previous_low) === (i == low_at),
            $sformatf("count %0d at %0.0f/%0.0f uV: trip_low %b after window %0d of %0d, change expected at %0d",
                      count, high_level * 1e6, low_level * 1e6, trip_low, i + 1, windows, low_at + 1));
    end
  endtask

  // hold until both outputs follow the levels, each moving at the needed-th
  // window of its own threshold
  task automatic settle(input real high_level, input real low_level);
    integer needed;
    integer trip_at;
    integer low_at;
    needed = (count == 3'd0) ? 1 : count;
    trip_at = ((high_level > threshold(threshold_high)) !== trip) ? nth(needed, 1'b0) : -1;
    low_at = ((low_level < threshold(threshold_low)) !== trip_low) ? nth(needed, 1'b1) : -1;
    hold_split(high_level, low_level, 2 * needed + 1, trip_at, low_at);
  endtask

  // a run one window short of count for each threshold, broken by two
  // windows back at the level that set the outputs
  task automatic short_run(input real level, input real back);
    integer needed;
    needed = (count == 3'd0) ? 1 : count;
    if (needed > 1) begin
      hold_split(level, level, 2 * needed - 2, -1, -1);
      hold_split(back, back, 2, -1, -1);
    end
  endtask

  task automatic window_debounce(input logic [2:0] setting, input logic [7:0] high_code,
                                 input logic [7:0] low_code, input real above, input real middle,
                                 input real below);
    threshold_high = high_code;
    threshold_low = low_code;
    window_mode = 1'b1;
    restart(setting);

    // one output at a time
    settle(middle, middle);
    settle(above, above);
    short_run(middle, above);
    settle(middle, middle);
    settle(below, below);
    short_run(middle, below);

    // both outputs together
    settle(above, above);
    short_run(below, above);
    settle(below, below);
    short_run(above, below);
    settle(middle, middle);

    // each threshold at its own far side, so the two runs see opposite decisions
    settle(above, below);
    settle(below, above);
    settle(above, below);
    settle(middle, middle);
  endtask

  // step at count 1, in a window of threshold_low (step_low) or
  // threshold_high, from settled outputs. The output of the threshold that
  // the step crosses must move within the next whole window of its own.
  real  worst_window_latency = 0.0;
  real  worst_window_at = 0.0;
  logic worst_window_own = 1'b0;

  task automatic step_window(input real from, input real to, input real at, input logic step_low);
    real    step_time;
    real    change;
    real    other_change;
    real    latency;
    real    deadline;
    logic   low_moves;
    logic   own;
    string  name;

    window(from);
    window(from);
    if (low_expected !== step_low)
      window(from);
    check(trip === (from > threshold(threshold_high)) && trip_low === (from < threshold(threshold_low)),
          $sformatf("trip and trip_low settled at %0.0f uV before the step", from * 1e6));
    low_moves = ((to < threshold(threshold_low)) !== trip_low);
    own = (low_moves === step_low);
    name = $sformatf("step from %0.0f to %0.0f uV at tick %0.2f of a %0s window", from * 1e6, to * 1e6,
                     at, step_low ? "low" : "high");

    #((at - 1.0) * TICK - 1.0);
    vin = to;
    step_time = $realtime;
    @(decided);
    repeat (3)
      window(to);
    check(trip === (to > threshold(threshold_high)) && trip_low === (to < threshold(threshold_low)),
          $sformatf("%s: trip %b and trip_low %b after four windows", name, trip, trip_low));

    change = low_moves ? trip_low_change : trip_change;
    other_change = low_moves ? trip_change : trip_low_change;
    latency = change - step_time;
    deadline = ((own ? STEP_DEADLINE + 16.0 : STEP_DEADLINE) - at) * TICK;
    check(change > step_time && latency <= deadline + 0.001,
          $sformatf("%s: latency %0.3f us over %0.3f us", name, latency * 1e-3, deadline * 1e-3));
    check(other_change < step_time, $sformatf("%s: the other output moved", name));
    if (latency > worst_window_latency) begin
      worst_window_latency = latency;
      worst_window_at = at;
      worst_window_own = own;
    end
  endtask

  // window set or cleared at a tick of the period at count 1, called just
  // after a decision. threshold_high is below zero and threshold_low above
  // it, so at zero input trip stays high and trip_low is high in window mode
  // alone. A decision that reached the other threshold's run would move one
  // of them. phase_low selects the window that opens next, when clearing.
  task automatic mode_step(input real at, input logic value, input logic phase_low);
    integer old_windows;
    window(0.0);
    window(0.0);
    if (window_mode && low_expected !== phase_low)
      window(0.0);
    check(trip === 1'b1 && trip_low === window_mode,
          $sformatf("trip and trip_low settled in mode %b", window_mode));

    old_windows = (at > 0.5 && at < 1.0) ? 2 : 1;
    #(((at >= 1.0) ? at - 1.0 : at + 15.0) * TICK - 1.0);
    window_mode = value;

    // the second window in window mode is the first low one
    hold_split(0.0, 0.0, old_windows + 3, -1, value ? old_windows + 1 : old_windows);
  endtask

  // trip's run goes on across a change of mode, and a single-mode window
  // clears the low run. Window 0 is the first after release.
  task automatic mode_runs();
    threshold_high = 8'd20;
    threshold_low = -8'sd20;

    // windows 0 and 2 high, 3 single
    window_mode = 1'b1;
    restart(3'd3);
    window(LARGE);
    window(LARGE);
    #(8.25 * TICK);
    window_mode = 1'b0;
    hold_split(LARGE, LARGE, 3, 1, -1);

    // window 1 low, 3 single, 4 high again, 5 and 7 low
    window_mode = 1'b1;
    restart(3'd2);
    window(-LARGE);
    window(-LARGE);
    #(8.25 * TICK);
    window_mode = 1'b0;
    window(-LARGE);
    #(8.25 * TICK);
    window_mode = 1'b1;
    hold_split(-LARGE, -LARGE, 6, -1, 4);
  endtask

  // reset asserted at a tick of this period in window mode at count 1, held,
  // released, then a high and a low window. phase_low selects the window
  // that opens next.
  task automatic reset_inside_window(input real at, input real level, input logic phase_low);
    logic high_side;
    logic low_side;
    high_side = (level > threshold(threshold_high));
    low_side = (level < threshold(threshold_low));
    window(level);
    window(level);
    if (low_expected !== phase_low)
      window(level);
    check(trip === high_side && trip_low === low_side,
          $sformatf("trip and trip_low settled at %0.0f uV before the reset", level * 1e6));

    #(((at > 1.0) ? at - 1.0 : at + 15.0) * TICK - 1.0);
    rst_n = 1'b0;
    #1;
    check_reset_state($sformatf("window mode, reset asserted at tick %0.2f", at));
    #(2.3 * TICK);
    check_reset_state($sformatf("window mode, reset held from tick %0.2f", at));
    @(posedge clk);
    #70;
    rst_n = 1'b1;
    hold_split(level, level, 2, high_side ? 0 : -1, low_side ? 1 : -1);
  endtask

  // window noise with both thresholds at zero, fixed seed
  task automatic noisy_window(input logic [2:0] setting, input integer windows);
    integer highs;
    integer changes;
    integer low_changes;
    logic   previous;
    logic   previous_low;
    threshold_high = 8'd0;
    threshold_low = 8'd0;
    window_mode = 1'b1;
    restart(setting);
    model.noisy = 1'b1;
    highs = 0;
    changes = 0;
    low_changes = 0;
    for (int i = 0; i < windows; i++) begin
      previous = trip;
      previous_low = trip_low;
      window(0.0);
      highs = highs + decision_expected;
      changes = changes + (trip !== previous);
      low_changes = low_changes + (trip_low !== previous_low);
    end
    $display("window mode noise at 0 uV, count %0d: %0d of %0d decisions high, %0d trip and %0d trip_low changes",
             setting, highs, windows, changes, low_changes);
    model.noisy = 1'b0;
  endtask

  // watchdog
  initial begin
    #40_000_000;
    $display("FAIL at %0.3f ns: bench did not finish", $realtime);
    $fatal(1);
  end

  real levels [0:1];
  real ticks [0:5];
  real changes [0:5];

  initial begin : main
    levels[0] = SMALL;
    levels[1] = LARGE;
    model.seed = 11;

    // power-up reset
    rst_n = 1'b0;
    count = 3'd1;
    #1;
    reset_seen = 1'b1;
    check_reset_state("power-up, before the first clock edge");
    repeat (4) @(negedge clk);
    #20;
    check_reset_state("power-up, after four clocks");
    @(posedge clk);
    #50;
    rst_n = 1'b1;
    hold(LARGE, 3, 0);

    // each count at both levels
    for (int setting = 0; setting < 8; setting++)
      for (int index = 0; index < 2; index++)
        debounce(setting, levels[index]);

    // resets inside the period at count 1
    restart(3'd1);
    hold(LARGE, 2, 0);
    reset_inside(0.25, LARGE);
    reset_inside(0.75, -SMALL);
    reset_inside(1.50, SMALL);
    reset_inside(3.00, LARGE);
    reset_inside(7.30, LARGE);
    reset_inside(12.75, SMALL);
    reset_inside(15.90, LARGE);

    // a reset clears a partial run of agreeing decisions
    restart(3'd3);
    hold(SMALL, 2, -1);
    reset_inside(7.30, SMALL);
    hold(SMALL, 3, 1);

    // steps inside the window at count 1
    ticks[0] = 2.25;
    ticks[1] = 4.0;
    ticks[2] = 9.0;
    ticks[3] = 9.25;
    ticks[4] = 9.75;
    ticks[5] = 15.5;
    restart(3'd1);
    for (int index = 0; index < 2; index++)
      for (int i = 0; i < 6; i++) begin
        step(-levels[index], levels[index], ticks[i]);
        step(levels[index], -levels[index], ticks[i]);
      end
    check(worst_latency > 0.0 && worst_latency <= (STEP_DEADLINE - WINDOW_START) * TICK + 0.001,
          $sformatf("worst step latency %0.3f us over %0.3f us", worst_latency * 1e-3,
                    (STEP_DEADLINE - WINDOW_START) * TICK * 1e-3));
    $display("step latency at count 1: worst %0.3f us (step at tick %0.2f), bound %0.3f us, %0d of 24 windows with the step decided the old side",
             worst_latency * 1e-3, worst_at, (STEP_DEADLINE - WINDOW_START) * TICK * 1e-3,
             late_windows);

    // threshold codes at reset release, either side of zero
    code_at_release(8'd100, 0.5e-3, 4);
    code_at_release(8'd100, 1.5e-3, 3);
    code_at_release(-8'sd100, -0.5e-3, 3);
    code_at_release(-8'sd100, -1.5e-3, 4);
    code_at_release(8'd127, 1.26e-3, 3);
    code_at_release(-8'sd128, -1.27e-3, 3);
    check(wrong_trips == 0, $sformatf("%0d trips with the input inside the threshold", wrong_trips));

    // threshold code changes at points of the period
    threshold_high = 8'd100;
    restart(3'd1);
    changes[0] = 0.25;
    changes[1] = 0.75;
    changes[2] = 1.50;
    changes[3] = 3.00;
    changes[4] = 9.25;
    changes[5] = 15.90;
    for (int i = 0; i < 6; i++) begin
      code_step(changes[i], -8'sd100, 0.5e-3);
      code_step(changes[i], 8'd100, 0.5e-3);
    end
    code_step(0.25, 8'd40, 0.5e-3);
    code_step(0.75, 8'd60, 0.5e-3);
    code_step(1.50, 8'd40, 0.5e-3);
    threshold_high = 8'd0;
    restart(3'd1);

    // window mode, each count
    for (int setting = 0; setting < 8; setting++) begin
      window_debounce(setting, 8'd20, -8'sd20, 400e-6, 0.0, -400e-6);
      window_debounce(setting, 8'd20, -8'sd20, LARGE, 0.0, -LARGE);
    end

    // other threshold pairs, one with threshold_low above threshold_high
    window_debounce(3'd2, 8'd50, 8'd10, 800e-6, 300e-6, -200e-6);
    window_debounce(3'd3, -8'sd10, -8'sd60, 200e-6, -350e-6, -LARGE);
    window_debounce(3'd2, 8'd100, -8'sd100, 1.2e-3, 0.0, -1.2e-3);
    window_debounce(3'd1, -8'sd20, 8'd20, 400e-6, 0.0, -400e-6);
    window_debounce(3'd4, -8'sd20, 8'd20, LARGE, 0.0, -LARGE);

    // steps in windows of either threshold at count 1, 200 uV either side of it
    threshold_high = 8'd20;
    threshold_low = -8'sd20;
    window_mode = 1'b1;
    restart(3'd1);
    for (int i = 0; i < 6; i++)
      for (int low = 0; low < 2; low++) begin
        step_window(0.0, 400e-6, ticks[i], low);
        step_window(400e-6, 0.0, ticks[i], low);
        step_window(0.0, -400e-6, ticks[i], low);
        step_window(-400e-6, 0.0, ticks[i], low);
      end
    check(worst_window_latency > worst_latency && worst_window_latency <= 12.5e3,
          $sformatf("worst window-mode step latency %0.3f us, bound 12.500 us, single mode %0.3f us",
                    worst_window_latency * 1e-3, worst_latency * 1e-3));
    $display("window-mode step latency at count 1: worst %0.3f us (step at tick %0.2f in a window of %0s threshold), bound 12.500 us, single mode %0.3f us",
             worst_window_latency * 1e-3, worst_window_at, worst_window_own ? "its own" : "the other",
             worst_latency * 1e-3);

    // window mode set and cleared at points of the period
    threshold_high = -8'sd20;
    threshold_low = 8'd20;
    window_mode = 1'b1;
    restart(3'd1);
    for (int i = 0; i < 6; i++) begin
      mode_step(changes[i], 1'b0, 1'b0);
      mode_step(changes[i], 1'b1, 1'b0);
      mode_step(changes[i], 1'b0, 1'b1);
      mode_step(changes[i], 1'b1, 1'b0);
    end
    mode_runs();

    // resets inside the period in window mode. Each falls between clock edges,
    // because dac_code has no asynchronous reset and a reset on a falling edge
    // races its load there.
    threshold_high = 8'd20;
    threshold_low = -8'sd20;
    window_mode = 1'b1;
    restart(3'd1);
    reset_inside_window(0.25, -400e-6, 1'b0);
    reset_inside_window(0.75, LARGE, 1'b1);
    reset_inside_window(1.40, -LARGE, 1'b1);
    reset_inside_window(3.10, 0.0, 1'b0);
    reset_inside_window(7.30, -400e-6, 1'b0);
    reset_inside_window(7.30, -400e-6, 1'b1);
    reset_inside_window(12.75, 400e-6, 1'b1);
    reset_inside_window(15.90, -LARGE, 1'b0);

    // a reset clears a partial low run
    restart(3'd3);
    settle(-400e-6, -400e-6);
    settle(0.0, 0.0);
    hold_split(-400e-6, -400e-6, 4, -1, -1);
    #(8.25 * TICK);
    rst_n = 1'b0;
    #1;
    check_reset_state("window mode, reset with a partial low run");
    @(posedge clk);
    #70;
    rst_n = 1'b1;
    settle(-400e-6, -400e-6);

    window_mode = 1'b0;
    threshold_high = 8'd0;
    threshold_low = 8'd0;

    // window noise on, fixed seed
    noisy(3'd2, 48);
    noisy(3'd3, 48);

    // reset with trip high at the end
    hold(LARGE, 4, 2);
    #(5.0 * TICK);
    rst_n = 1'b0;
    #1;
    check_reset_state("reset asserted with trip high");
    repeat (2) @(negedge clk);
    #2;

    // window mode noise, then reset with trip_low high
    noisy_window(3'd2, 96);
    noisy_window(3'd3, 96);
    threshold_high = 8'd20;
    threshold_low = -8'sd20;
    settle(-LARGE, -LARGE);
    check(trip_low === 1'b1, "trip_low high before reset");
    #(5.0 * TICK);
    rst_n = 1'b0;
    #1;
    check_reset_state("reset asserted with trip_low high");
    repeat (2) @(negedge clk);
    #2;

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    if (failures != 0 || unknown_outputs != 0)
      $fatal(1);
    $finish;
  end

endmodule
