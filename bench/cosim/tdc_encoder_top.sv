// Encoder wrapper for d_cosim
`timescale 1ps / 1ps

// The Icarus bridge folds any input vector wider than 32 bits (bit i lands on bit i mod 32), so
// the 64 flop outputs come in as two 32-bit halves. Found and count share the one output vector.
module tdc_encoder_top (
  input  logic [31:0] td_q_high,
  input  logic [31:0] td_q_low,
  output logic [6:0]  code
);

  flaquad_encoder u_encoder (
    .td_q_i  ({td_q_high, td_q_low}),
    .count_o (code[5:0]),
    .found_o (code[6])
  );

endmodule
