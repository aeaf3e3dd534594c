`timescale 1ns/1ps

module tb_model_trip;

  localparam real TICK = 312.5;
  localparam real LSB = 10e-6;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic chop, demod, int_reset, strobe, trip, trip_low, decision, dec;
  logic [7:0] threshold_high = 8'd0;
  logic [7:0] threshold_low = 8'd0;
  logic       window_mode = 1'b0;
  logic [7:0] dac_code;
  real  vin = 0.0;

  erdoc_seq sequencer (
    .clk(clk), .rst_n(rst_n), .count(3'd1), .dec(dec), .threshold_high(threshold_high),
    .threshold_low(threshold_low), .window(window_mode), .trip_low(trip_low),
    .chop(chop), .demod(demod), .int_reset(int_reset), .strobe(strobe),
    .trip(trip), .decision(decision), .dac_code(dac_code)
  );

  erdoc_model model (
    .vin(vin), .chop(chop), .demod(demod), .int_reset(int_reset),
    .strobe(strobe), .code(dac_code), .dec(dec)
  );

  always #(TICK / 2.0) clk = ~clk;

  // one window at a level, decided at the next registered decision
  real closed;
  task automatic window(input real level, output logic decided);
    vin = level;
    @(negedge strobe);
    closed = model.v_strobe;
    #1;
    decided = decision;
  endtask

  // icarus reads a garbled real plusarg as 0, so each one is read as text and
  // must hold one number and nothing else
  task automatic load(input string name, inout real value);
    string text;
    string rest;
    real given;
    if ($value$plusargs({name, "=%s"}, text)) begin
      if ($sscanf(text, "%f%s", given, rest) != 1) begin
        $fatal(1, "plusarg %s=%s is not a number", name, text);
      end
      value = given;
    end
  endtask

  real low, high, span, level, trip_point, above, below, step, centre, code_value, low_value;
  integer steps, windows, levels, index, count, highs, trips, trips_low, side;
  logic decided;

  initial begin
    load("a1", model.a1);
    load("vos_pre", model.vos_pre);
    load("gm2", model.gm2);
    load("vos_gm", model.vos_gm);
    load("c", model.c);
    load("tau", model.tau);
    load("cp", model.cp);
    load("vos_latch", model.vos_latch);
    load("latch_delay", model.latch_delay);
    load("en", model.en);
    load("latch_noise", model.latch_noise);
    load("vth_neg", model.vth_neg);
    load("vth_pos", model.vth_pos);

    // the code may come as an integer or in the float format of the other plusargs
    code_value = 0.0;
    load("code", code_value);
    if (code_value != $rtoi(code_value) || code_value < -128.0 || code_value > 127.0) begin
      $fatal(1, "code %g is not an integer from -128 to 127", code_value);
    end
    threshold_high = $rtoi(code_value);
    if (!$value$plusargs("seed=%d", model.seed))
      model.seed = 1;
    span = 200e-6;
    load("span", span);
    if (!$value$plusargs("steps=%d", steps))
      steps = 30;

    #(3 * TICK) rst_n = 1'b1;
    window(0.0, decided);

    // bisection with the noise off, around the code's nominal threshold
    centre = code_value * LSB;
    low = centre - span;
    high = centre + span;
    for (index = 0; index < steps; index = index + 1) begin
      level = (low + high) / 2.0;
      window(level, decided);
      if (decided)
        high = level;
      else
        low = level;
    end
    if (high - low > 1e-9 || high >= centre + span || low <= centre - span) begin
      $fatal(1, "model trip point not bracketed: %g to %g V", low, high);
    end
    trip_point = (low + high) / 2.0;

    // gain across the trip point
    window(trip_point + 10e-6, decided);
    above = closed;
    window(trip_point - 10e-6, decided);
    below = closed;
    $display("trip_uv = %.6f", trip_point * 1e6);
    $display("gain = %.6f", (above - below) / 20e-6);

    // transfer curve over noisy windows
    if ($value$plusargs("windows=%d", windows)) begin
      if (!$value$plusargs("levels=%d", levels))
        levels = 41;
      step = 1e-6;
      load("level_step", step);
      model.noisy = 1'b1;
      $display("transfer input_uv,fraction_high");
      for (index = 0; index < levels; index = index + 1) begin
        level = trip_point + (index - (levels - 1) / 2) * step;
        highs = 0;
        for (count = 0; count < windows; count = count + 1) begin
          window(level, decided);
          highs = highs + decided;
        end
        $display("transfer %.4f,%.4f", level * 1e6, 1.0 * highs / windows);
      end
    end

    // window mode transfer over noisy windows, around each threshold. every period's TRIP and
    // TRIP_LOW count, so each output is read twice a decision of its own
    if ($value$plusargs("window_periods=%d", windows)) begin
      low_value = -20.0;
      load("low_code", low_value);
      if (low_value != $rtoi(low_value) || low_value < -128.0 || low_value > 127.0) begin
        $fatal(1, "low code %g is not an integer from -128 to 127", low_value);
      end
      if (!$value$plusargs("levels=%d", levels))
        levels = 41;
      step = 1e-6;
      load("level_step", step);
      threshold_low = $rtoi(low_value);
      window_mode = 1'b1;
      rst_n = 1'b0;
      #(3 * TICK) rst_n = 1'b1;
      model.noisy = 1'b1;
      $display("window input_uv,trip,trip_low");
      for (side = 0; side < 2; side = side + 1) begin
        centre = (side == 0 ? low_value : code_value) * LSB;
        for (index = 0; index < levels; index = index + 1) begin
          level = centre + (index - (levels - 1) / 2) * step;
          window(level, decided);
          window(level, decided);
          trips = 0;
          trips_low = 0;
          for (count = 0; count < windows; count = count + 1) begin
            window(level, decided);
            trips = trips + trip;
            trips_low = trips_low + trip_low;
          end
          $display("window %.4f,%.4f,%.4f", level * 1e6, 1.0 * trips / windows, 1.0 * trips_low / windows);
        end
      end
    end
    $finish;
  end

endmodule
