// flaquad controller

module flaquad_ctrl #(
  parameter int unsigned     BiasCycles     = 4,
  // three time constants of vpre into vctrl (about 50 ns) at 600 MHz
  parameter int unsigned     PresetCycles   = 12,
  parameter int unsigned     LockSamples    = 16,
  parameter int unsigned     LossSamples    = 4,
  // Least count for bands 7 down to 1, fitted from the line and detector benches at tt, slow and
  // fast: every period from 300 to 600 MHz lands in a band whose control window holds it with
  // 8.7 % or more to spare (slow, 600 MHz, band 0 is the closest).
  parameter logic [41:0]     BandThresholds = {6'd42, 6'd36, 6'd30, 6'd26, 6'd23, 6'd20, 6'd16}
) (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        ref_ok_i,

  input  logic [63:0] td_q_i,
  input  logic        hi_i,
  input  logic        lo_i,
  input  logic        early_i,
  input  logic        late_i,
  input  logic        harm_i,
  input  logic        qsign_i,

  output logic [2:0]  band_o,
  output logic        run_o,
  output logic        preset_o,
  output logic        td_en_o,
  output logic        bias_en_o,
  output logic [5:0]  trim0_o,
  output logic [5:0]  trim1_o,
  output logic [5:0]  trim2_o,
  output logic [5:0]  trim3_o,
  output logic [1:0]  sel_o,
  output logic        chop_o,
  output logic        lock_o,

  output logic        no_transition_o,
  output logic        rail_o,
  output logic        band_gap_o,
  output logic        lost_o
);

  localparam logic [5:0] TrimMiddle = 6'd32;

  logic rst_n;

  // release reset on clk8
  flaquad_sync u_sync (
    .clk_i,
    .rst_ni,
    .rst_no (rst_n)
  );

  // ref_ok clears its copy at once, without clk8, and the copy rises again on the second clk8
  // edge after the one-shot does. Reset clears it too, so it is never unknown.
  logic ref_ok_q;
  logic ref_ok_clear_n;

  assign ref_ok_clear_n = rst_ni & ref_ok_i;

  flaquad_sync u_ref_ok_sync (
    .clk_i,
    .rst_ni (ref_ok_clear_n),
    .rst_no (ref_ok_q)
  );

  // The detector flops launch on ref rising, only about 0.4 T before clk8 rises, so every
  // input is taken into a flop first and the encoder works on the copy.
  logic [63:0] td_q_q;
  logic        td_fresh_q;
  logic        hi_q, lo_q, early_q, late_q, harm_q;

  always_ff @(posedge clk_i or negedge rst_n) begin
    if (!rst_n) begin
      td_q_q     <= '0;
      td_fresh_q <= 1'b0;
      hi_q       <= 1'b0;
      lo_q       <= 1'b0;
      early_q    <= 1'b0;
      late_q     <= 1'b0;
      harm_q     <= 1'b0;
    end else begin
      td_q_q     <= td_q_i;
      td_fresh_q <= td_en_o;
      hi_q       <= hi_i;
      lo_q       <= lo_i;
      early_q    <= early_i;
      late_q     <= late_i;
      harm_q     <= harm_i;
    end
  end

  // A wrong flop repeats in every sample, so the vote over samples can't remove it. Each bit is
  // replaced by the majority of itself and its two neighbours first. The end bits keep their value.
  logic [63:0] td_clean;

  assign td_clean = {td_q_q[63],
                     (td_q_q[61:0] & td_q_q[62:1]) | (td_q_q[62:1] & td_q_q[63:2])
                     | (td_q_q[61:0] & td_q_q[63:2]),
                     td_q_q[0]};

  // encode, vote, pick the band
  logic [5:0] count;
  logic       found;
  logic       vote_clear, vote_push, vote_valid, vote_found;
  logic [5:0] vote_count;
  logic [2:0] band_pick;
  logic       lock_seq, lost_seq;

  flaquad_encoder u_encoder (
    .td_q_i  (td_clean),
    .count_o (count),
    .found_o (found)
  );

  flaquad_vote #(
    .Width (6)
  ) u_vote (
    .clk_i,
    .rst_ni  (rst_n),
    .clear_i (vote_clear),
    .push_i  (vote_push),
    .found_i (found),
    .code_i  (count),
    .valid_o (vote_valid),
    .found_o (vote_found),
    .code_o  (vote_count)
  );

  flaquad_band u_band (
    .thresholds_i (BandThresholds),
    .count_i      (vote_count),
    .band_o       (band_pick)
  );

  // sequence
  flaquad_seq #(
    .BiasCycles   (BiasCycles),
    .PresetCycles (PresetCycles),
    .LockSamples  (LockSamples),
    .LossSamples  (LossSamples)
  ) u_seq (
    .clk_i,
    .rst_ni          (rst_n),
    .ref_ok_i        (ref_ok_q),
    .sample_fresh_i  (td_fresh_q),
    .vote_valid_i    (vote_valid),
    .vote_found_i    (vote_found),
    .band_pick_i     (band_pick),
    .vote_clear_o    (vote_clear),
    .vote_push_o     (vote_push),
    .hi_i            (hi_q),
    .lo_i            (lo_q),
    .early_i         (early_q),
    .late_i          (late_q),
    .harm_i          (harm_q),
    .band_o,
    .run_o,
    .preset_o,
    .td_en_o,
    .bias_en_o,
    .lock_o          (lock_seq),
    .no_transition_o,
    .rail_o,
    .band_gap_o,
    .lost_o          (lost_seq)
  );

  // A stopped reference stops clk8, so lock falls and lost rises through gates from the
  // asynchronously cleared ref_ok copy. The sequencer records the loss when clk8 returns.
  assign lock_o = lock_seq & ref_ok_q;
  assign lost_o = lost_seq | (run_o & ~ref_ok_q);

  // Trim codes rest at mid-scale and the detector mux and chopper idle until the trim loop
  // is added. qsign_i has no load yet.
  assign trim0_o = TrimMiddle;
  assign trim1_o = TrimMiddle;
  assign trim2_o = TrimMiddle;
  assign trim3_o = TrimMiddle;
  assign sel_o   = 2'd0;
  assign chop_o  = 1'b0;

endmodule
