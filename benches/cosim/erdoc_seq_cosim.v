`timescale 1ns/1ps

// d_cosim (ivlng) takes one input and one output vector. The first node of
// each bracket list in the instance is the most significant bit:
// din = {clk, rst_n, count[2:0], threshold_high[7:0], threshold_low[7:0], window, dec}
// dout = {chop, demod, int_reset, strobe, trip, trip_low, decision, dac_code[7:0]}
module erdoc_seq_cosim (
  input  wire [22:0] din,
  output wire [14:0] dout
);

  erdoc_seq sequencer (
    .clk            (din[22]),
    .rst_n          (din[21]),
    .count          (din[20:18]),
    .threshold_high (din[17:10]),
    .threshold_low  (din[9:2]),
    .window         (din[1]),
    .dec            (din[0]),
    .chop           (dout[14]),
    .demod          (dout[13]),
    .int_reset      (dout[12]),
    .strobe         (dout[11]),
    .trip           (dout[10]),
    .trip_low       (dout[9]),
    .decision       (dout[8]),
    .dac_code       (dout[7:0])
  );

endmodule
