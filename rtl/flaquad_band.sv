// Count to coarse band

module flaquad_band (
  // seven 6-bit thresholds, band 1 in the lowest six bits
  input  logic [41:0] thresholds_i,
  input  logic [5:0]  count_i,
  output logic [2:0]  band_o
);

  // take the highest band whose threshold the count reaches, because a longer count is a longer
  // period and wants a slower band
  always_comb begin
    band_o = 3'd0;
    for (int unsigned b = 1; b < 8; b++) begin
      if (count_i >= thresholds_i[6*(b-1) +: 6]) begin
        band_o = 3'(b);
      end
    end
  end

endmodule
