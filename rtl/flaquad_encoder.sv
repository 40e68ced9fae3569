// Transition detector encoder

// The count is the index i of the first 1-to-0 step (td_q_i[i-1] = 1, td_q_i[i] = 0) at i >= 8
// that comes after a 0-to-1 step. Indices below 8 are skipped because the clock tree lags the line
// input by about one cell, so the lowest flops can catch the sampling edge itself.
module flaquad_encoder (
  input  logic [63:0] td_q_i,
  output logic [5:0]  count_o,
  output logic        found_o
);

  localparam int unsigned FirstIndex = 8;

  logic rise_seen;

  always_comb begin
    count_o   = '0;
    found_o   = 1'b0;
    rise_seen = 1'b0;

    // scan upward, stop at the first qualifying fall
    for (int unsigned i = 1; i < 64; i++) begin
      if (!found_o) begin
        if (i >= FirstIndex && rise_seen && td_q_i[i-1] && !td_q_i[i]) begin
          found_o = 1'b1;
          count_o = 6'(i);
        end
        if (!td_q_i[i-1] && td_q_i[i]) begin
          rise_seen = 1'b1;
        end
      end
    end
  end

endmodule
