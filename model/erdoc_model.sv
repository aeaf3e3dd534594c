`timescale 1ns/1ps

// real-number model of the erdoc comparator, driven by erdoc_seq's outputs
module erdoc_model (
  input  real  vin,
  input  logic chop,
  input  logic demod,
  input  logic int_reset,
  input  logic strobe,
  input  logic [7:0] code,
  output logic dec
);

  // block parameters, loaded by the testbench before reset is released
  real a1 = 7.9;             // preamplifier gain
  real vos_pre = 0.0;        // preamplifier offset, at its input (V)
  real gm2 = 22.0e-6;        // transconductor device gm (S)
  real vos_gm = 0.0;         // transconductor offset, at its input (V)
  real c = 6.0e-12;          // integrating capacitor, each side (F)
  real tau = 21.0e-6;        // c times the output resistance of a node (s)
  real cp = 35.0e-15;        // gm output node capacitance, each side (F)
  real vos_latch = 0.0;      // latch offset, at the capacitors (V)
  real latch_delay = 0.0;    // strobe rising to the instant the latch samples the capacitors (s)
  real en = 14.5e-9;         // input noise density (V/rtHz)
  real latch_noise = 0.0;    // latch noise, at the capacitors, rms (V)
  real vth_neg = -1.28e-3;   // trip point shift at code -128 (V)
  real vth_pos = 1.27e-3;    // trip point shift at code +127 (V)
  integer seed = 1;
  real window = 14.0 * 312.5e-9;  // int_reset falling to strobe (s)
  logic noisy = 1'b0;

  // integrator state, and the inputs that held since the last event
  real v = 0.0;
  real v_strobe = 0.0;
  real last = 0.0;
  real window_noise = 0.0;
  real vin_held = 0.0;
  logic chop_held = 1'b0;
  logic demod_held = 1'b0;
  logic reset_held = 1'b1;
  logic [7:0] code_held = 8'd0;
  logic code_integrated_unknown = 1'b0;

  function automatic real sign(input logic bit_value);
    return bit_value ? -1.0 : 1.0;
  endfunction

  function automatic real gauss();
    return $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // threshold, a straight line from code 0 to each end code
  function automatic real vth(input logic [7:0] value);
    int signed_code;
    signed_code = $signed(value);
    if (signed_code < 0)
      return vth_neg * signed_code / -128.0;
    return vth_pos * signed_code / 127.0;
  endfunction

  // chopped signal path, current into the capacitors (A)
  function automatic real current();
    real preamp;
    preamp = a1 * (sign(chop_held) * (vin_held - vth(code_held) + window_noise) + vos_pre);
    return sign(demod_held) * gm2 * (preamp + vos_gm);
  endfunction

  // exact update across a segment of constant current
  task automatic advance();
    real span;
    real decay;
    span = ($realtime - last) * 1.0e-9;
    last = $realtime;
    if (reset_held) begin
      v = 0.0;
      code_integrated_unknown = 1'b0;
    end else if (span > 0.0) begin
      if ($isunknown(code_held))
        code_integrated_unknown = 1'b1;
      decay = $exp(-span / tau);
      v = v * decay + current() * tau / c * (1.0 - decay);
    end
  endtask

  always @(vin or chop or demod or int_reset or code) begin
    advance();

    // charge on the gm output nodes crosses to the other capacitor at a swap
    if (demod !== demod_held && !reset_held)
      v = v * (c - cp) / (c + cp);

    // window noise, drawn as the window opens and held to its end
    if (reset_held && !int_reset)
      window_noise = noisy ? en * $sqrt(1.0 / (2.0 * window)) * gauss() : 0.0;

    vin_held = vin;
    chop_held = chop;
    demod_held = demod;
    reset_held = int_reset;
    code_held = code;
    if (reset_held)
      v = 0.0;
  end

  // latch. The capacitors go on integrating until the latch's input pair has sampled them, a few
  // ns after the strobe, which counts where the offset current makes them slew.
  always @(posedge strobe) begin
    #(latch_delay * 1.0e9);
    advance();
    v_strobe = v;
    dec = (v + (noisy ? latch_noise * gauss() : 0.0)) > vos_latch;

    // a window integrated with an unknown code has no decision
    if (code_integrated_unknown)
      dec = 1'bx;
  end

  initial dec = 1'b0;

endmodule
