`timescale 1ns/1ps

// d_cosim (ivlng) takes one input and one output vector. The first node of
// each bracket list in the instance is the most significant bit:
// din = {clk, rst_n, count[2], count[1], count[0], dec}
// dout = {chop, demod, int_reset, strobe, trip, decision}
module erdoc_seq_cosim (
  input  wire [5:0] din,
  output wire [5:0] dout
);

  erdoc_seq sequencer (
    .clk       (din[5]),
    .rst_n     (din[4]),
    .count     (din[3:1]),
    .dec       (din[0]),
    .chop      (dout[5]),
    .demod     (dout[4]),
    .int_reset (dout[3]),
    .strobe    (dout[2]),
    .trip      (dout[1]),
    .decision  (dout[0])
  );

endmodule
