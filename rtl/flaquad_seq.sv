// Start-up, band acquisition and lock sequencer

module flaquad_seq #(
  parameter int unsigned BiasCycles   = 4,
  parameter int unsigned PresetCycles = 12
) (
  input  logic       clk_i,
  input  logic       rst_ni,

  // register controls
  input  logic       enable_i,
  input  logic       restart_i,
  input  logic       force_i,
  input  logic [2:0] force_band_i,
  input  logic [4:0] lock_samples_i,
  input  logic [2:0] loss_samples_i,

  // reference present, synchronised
  input  logic       ref_ok_i,

  // detector count, voted
  input  logic       sample_fresh_i,
  input  logic       vote_valid_i,
  input  logic       vote_found_i,
  input  logic [2:0] band_pick_i,
  output logic       vote_clear_o,
  output logic       vote_push_o,

  // rail, phase window and harmonic samples
  input  logic       hi_i,
  input  logic       lo_i,
  input  logic       early_i,
  input  logic       late_i,
  input  logic       harm_i,

  output logic [2:0] band_o,
  output logic       run_o,
  output logic       preset_o,
  output logic       td_en_o,
  output logic       bias_en_o,
  output logic       lock_o,
  output logic [2:0] state_o,

  // one-cycle events for the sticky status flags
  output logic       no_transition_o,
  output logic       rail_o,
  output logic       band_gap_o,
  output logic       harm_o,
  output logic       lost_o
);

  typedef enum logic [2:0] {
    StOff     = 3'd0,
    StBias    = 3'd1,
    StMeasure = 3'd2,
    StBand    = 3'd3,
    StAcquire = 3'd4,
    StStep    = 3'd5,
    StTrack   = 3'd6,
    StStop    = 3'd7
  } state_e;

  state_e     state_q, state_d;
  logic [2:0] band_q, band_d;
  logic [3:0] wait_q, wait_d;
  logic [4:0] good_q, good_d;
  logic [2:0] bad_q, bad_d;
  logic       harm_last_q, harm_last_d;
  logic [3:0] preset_age_q;
  logic       stepped_q, stepped_d;
  logic       step_up_q, step_up_d;
  logic       reversed_q, reversed_d;
  logic [2:0] pick_q, pick_d;
  logic       repick_q, repick_d;
  logic       blank_q;

  // classify one sample
  logic faster, slower, in_window;

  // A lone harm sample can be a setup miss on tap 3, so the harmonic step needs two in a row.
  // harm also wins over lo, because a line locked near two periods pulls vctrl low.
  assign faster    = hi_i | (harm_i & harm_last_q);
  assign slower    = lo_i & ~harm_i;
  assign in_window = ~(hi_i | lo_i | early_i | late_i | harm_i);

  // A step is refused at either end of the band range, and a second reversal of direction
  // means that the period falls between two bands. Both stop the stepping.
  logic want_step, want_up, at_rail, second_reversal;

  assign want_step       = !blank_q && (faster || slower);
  assign want_up         = !faster;
  assign at_rail         = want_up ? band_q == 3'd7 : band_q == 3'd0;
  assign second_reversal = stepped_q && want_up != step_up_q && reversed_q;

  // The first flag after a band choice goes back to the count's band instead of stepping, so a
  // band left by an upset costs one preset and not one per band in between.
  logic repick;

  assign repick = repick_q && band_q != pick_q;

  // The preset must settle vctrl for PresetCycles before the line runs, both after a band step
  // and before the first run, so its age is counted while bias is on.
  logic preset_done;

  assign preset_done = preset_age_q >= 4'(PresetCycles - 1);

  // states in which the band is chosen or in use
  logic past_measure;

  assign past_measure = state_q == StBand || state_q == StAcquire || state_q == StStep
                        || state_q == StTrack || state_q == StStop;

  // collect codes only in measure, once the detector has run a whole cycle on a live reference
  assign vote_clear_o = state_q != StMeasure || !ref_ok_i;
  assign vote_push_o  = state_q == StMeasure && sample_fresh_i;

  always_comb begin
    state_d         = state_q;
    band_d          = band_q;
    wait_d          = wait_q;
    good_d          = good_q;
    bad_d           = bad_q;
    harm_last_d     = harm_last_q;
    stepped_d       = stepped_q;
    step_up_d       = step_up_q;
    reversed_d      = reversed_q;
    pick_d          = pick_q;
    repick_d        = repick_q;
    no_transition_o = 1'b0;
    rail_o          = 1'b0;
    band_gap_o      = 1'b0;
    harm_o          = 1'b0;
    lost_o          = 1'b0;

    unique case (state_q)
      StOff: begin
        band_d  = '0;
        state_d = StBias;
      end

      StBias: begin
        wait_d = wait_q + 4'd1;
        if (wait_q == 4'(BiasCycles - 1)) begin
          state_d = StMeasure;
        end
      end

      // Stay and flag it when the vote finds no transition, rather than guess a band. A forced
      // band goes ahead on any vote.
      StMeasure: begin
        if (vote_valid_i && !vote_found_i) begin
          no_transition_o = 1'b1;
        end
        if (vote_valid_i && (vote_found_i || force_i)) begin
          band_d  = force_i ? force_band_i : band_pick_i;
          pick_d  = band_pick_i;
          state_d = StBand;
        end
      end

      StBand: begin
        stepped_d  = 1'b0;
        reversed_d = 1'b0;
        repick_d   = 1'b1;
        if (preset_done) begin
          state_d = StAcquire;
        end
      end

      // skip the first sample after run rises, which was taken while the line was stopped
      StAcquire: begin
        if (!blank_q) begin
          harm_last_d = harm_i;
          harm_o      = harm_i & harm_last_q;
          // a forced band never steps
          if (want_step) begin
            good_d   = '0;
            repick_d = 1'b0;
            if (!force_i && repick) begin
              band_d     = pick_q;
              stepped_d  = 1'b0;
              reversed_d = 1'b0;
              state_d    = StStep;
            end else if (!force_i && at_rail) begin
              rail_o  = 1'b1;
              state_d = StStop;
            end else if (!force_i && second_reversal) begin
              band_gap_o = 1'b1;
              state_d    = StStop;
            end else if (!force_i) begin
              band_d     = want_up ? band_q + 3'd1 : band_q - 3'd1;
              reversed_d = reversed_q || (stepped_q && want_up != step_up_q);
              stepped_d  = 1'b1;
              step_up_d  = want_up;
              state_d    = StStep;
            end
          end else if (in_window) begin
            good_d = good_q + 5'd1;
            if (good_q == lock_samples_i - 5'd1) begin
              state_d = StTrack;
            end
          end else begin
            good_d = '0;
          end
        end
      end

      // line held in reset and vctrl preset while the new band settles
      StStep: begin
        if (preset_done) begin
          state_d = StAcquire;
        end
      end

      StTrack: begin
        if (in_window) begin
          bad_d = '0;
        end else begin
          bad_d = bad_q + 3'd1;
          if (bad_q == loss_samples_i - 3'd1) begin
            lost_o  = 1'b1;
            state_d = StMeasure;
          end
        end
      end

      // The line keeps running in the last band, without lock, until the sequence restarts.
      StStop: begin
      end

      default: begin
        state_d = StOff;
      end
    endcase

    // Back to measure when clk8 returns after a reference loss, with lost set if the line ran.
    // A restart from the register port does the same without the flag.
    if (!ref_ok_i && past_measure) begin
      state_d = StMeasure;
      lost_o  = run_o;
    end else if (restart_i && (past_measure || state_q == StMeasure)) begin
      state_d = StMeasure;
    end

    if (!enable_i) begin
      state_d = StOff;
    end

    // restart every count on a change of state
    if (state_d != state_q) begin
      wait_d      = '0;
      good_d      = '0;
      bad_d       = '0;
      harm_last_d = 1'b0;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q     <= StOff;
      band_q      <= '0;
      wait_q      <= '0;
      good_q      <= '0;
      bad_q       <= '0;
      harm_last_q <= 1'b0;
      stepped_q   <= 1'b0;
      step_up_q   <= 1'b0;
      reversed_q  <= 1'b0;
      pick_q      <= '0;
      repick_q    <= 1'b0;
      blank_q     <= 1'b0;
    end else begin
      state_q     <= state_d;
      band_q      <= band_d;
      wait_q      <= wait_d;
      good_q      <= good_d;
      bad_q       <= bad_d;
      harm_last_q <= harm_last_d;
      stepped_q   <= stepped_d;
      step_up_q   <= step_up_d;
      reversed_q  <= reversed_d;
      pick_q      <= pick_d;
      repick_q    <= repick_d;
      blank_q     <= state_d == StAcquire && state_q != StAcquire;
    end
  end

  // count the cycles that preset has been high with bias on, up to PresetCycles - 1
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      preset_age_q <= '0;
    end else if (!preset_o || !bias_en_o) begin
      preset_age_q <= '0;
    end else if (!preset_done) begin
      preset_age_q <= preset_age_q + 4'd1;
    end
  end

  // Every output leaves a flop fed from the next state, so that no decode glitch of the
  // state bits reaches the line, the pump or the detector.
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      run_o     <= 1'b0;
      preset_o  <= 1'b1;
      td_en_o   <= 1'b0;
      bias_en_o <= 1'b0;
      lock_o    <= 1'b0;
    end else begin
      run_o     <= state_d == StAcquire || state_d == StTrack || state_d == StStop;
      preset_o  <= !(state_d == StAcquire || state_d == StTrack || state_d == StStop);
      td_en_o   <= state_d == StMeasure;
      bias_en_o <= state_d != StOff;
      lock_o    <= state_d == StTrack;
    end
  end

  assign band_o  = band_q;
  assign state_o = state_q;

endmodule
