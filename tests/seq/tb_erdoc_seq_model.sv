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
  logic       decision;
  logic [7:0] threshold_high = 8'd0;
  logic [7:0] dac_code;
  real        vin = 0.0;

  // icarus 13 reports a concatenation as unknown inside $isunknown, so the
  // outputs are gathered into a vector first
  logic [5:0] outputs;
  assign outputs = {chop, demod, int_reset, strobe, trip, decision};

  erdoc_seq sequencer (
    .clk       (clk),
    .rst_n     (rst_n),
    .count     (count),
    .dec       (dec),
    .threshold_high (threshold_high),
    .chop      (chop),
    .demod     (demod),
    .int_reset (int_reset),
    .strobe    (strobe),
    .trip      (trip),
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
  logic   decision_expected = 1'b0;
  logic   history [0:7];
  integer decisions = 0;

  always @(negedge rst_n) begin
    reset_time = $realtime;
    active = 1'b0;
    released_edges = 0;
    trip_expected = 1'b0;
    decision_expected = 1'b0;
    decisions = 0;
  end

  // trip follows a decision once the latest needed decisions all agree with it
  task automatic register_decision(input logic value);
    integer needed;
    integer run;
    for (int i = 7; i > 0; i--)
      history[i] = history[i - 1];
    history[0] = value;
    decisions = decisions + 1;

    needed = (count == 3'd0) ? 1 : count;
    run = 0;
    while (run < decisions && run < 8 && history[run] === value)
      run = run + 1;
    if (run >= needed)
      trip_expected = value;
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
      if (active && half == OPEN_HALF)
        window_code = code_expected;
    end
  end

  // the code loads at each falling edge in reset, which lasts to the second
  // rising edge after release, and at tick 0.5
  always @(negedge clk) begin
    edge_time = $realtime;
    if (active)
      half = (half + 1) % HALVES;
    if (rst_n !== 1'b1 || released_edges < 2 || (active && half == 1))
      code_expected = threshold_high;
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
  always @(trip or decision) begin
    if (reset_seen)
      check($realtime == decide_time || $realtime == reset_time,
            "trip or decision moved away from tick 1");
  end
  always @(trip) trip_change = $realtime;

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
          trip === 1'b0 && decision === 1'b0,
          $sformatf("%s: outputs %b, expected the reset state 001000", where, outputs));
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

  // watchdog
  initial begin
    #20_000_000;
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

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    if (failures != 0 || unknown_outputs != 0)
      $fatal(1);
    $finish;
  end

endmodule
