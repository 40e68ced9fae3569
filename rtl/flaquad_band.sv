// Count to coarse band

module flaquad_band #(
  // seven 6-bit thresholds, band 1 in the lowest six bits
  parameter logic [41:0] Thresholds = {6'd42, 6'd36, 6'd30, 6'd26, 6'd23, 6'd20, 6'd16}
) (
  input  logic [5:0] count_i,
  output logic [2:0] band_o
);

  // take the highest band whose threshold the count reaches, because a longer count is a longer
  // period and wants a slower band
  always_comb begin
    band_o = 3'd0;
    for (int unsigned b = 1; b < 8; b++) begin
      if (count_i >= Thresholds[6*(b-1) +: 6]) begin
        band_o = 3'(b);
      end
    end
  end

endmodule
