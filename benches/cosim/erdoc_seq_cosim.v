`timescale 1ns/1ps

// d_cosim (ivlng) takes one input and one output vector. The first node of
// each bracket list in the instance is the most significant bit:
// din = {clk, rst_n, count[2:0], threshold_high[7:0], dec}
// dout = {chop, demod, int_reset, strobe, trip, decision, dac_code[7:0]}
module erdoc_seq_cosim (
  input  wire [13:0] din,
  output wire [13:0] dout
);

  erdoc_seq sequencer (
    .clk            (din[13]),
    .rst_n          (din[12]),
    .count          (din[11:9]),
    .threshold_high (din[8:1]),
    .dec            (din[0]),
    .chop           (dout[13]),
    .demod          (dout[12]),
    .int_reset      (dout[11]),
    .strobe         (dout[10]),
    .trip           (dout[9]),
    .decision       (dout[8]),
    .dac_code       (dout[7:0])
  );

endmodule
