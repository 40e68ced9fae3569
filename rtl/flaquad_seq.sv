// Start-up, band acquisition and lock sequencer

module flaquad_seq #(
  parameter int unsigned BiasCycles   = 4,
  parameter int unsigned PresetCycles = 1,
  parameter int unsigned LockSamples  = 16,
  parameter int unsigned LossSamples  = 4
) (
  input  logic       clk_i,
  input  logic       rst_ni,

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
  output logic       no_transition_o,
  output logic       rail_o,
  output logic       lost_o
);

  typedef enum logic [2:0] {
    StOff,
    StBias,
    StMeasure,
    StBand,
    StAcquire,
    StStep,
    StTrack
  } state_e;

  state_e     state_q, state_d;
  logic [2:0] band_q, band_d;
  logic [3:0] wait_q, wait_d;
  logic [4:0] good_q, good_d;
  logic [2:0] bad_q, bad_d;
  logic       harm_last_q, harm_last_d;
  logic       blank_q;
  logic       no_transition_q, no_transition_d;
  logic       rail_q, rail_d;
  logic       lost_q, lost_d;

  // classify one sample
  logic faster, slower, in_window;

  // A lone harm sample can be a setup miss on tap 3, so the harmonic step needs two in a row.
  // harm also wins over lo, because a line locked near two periods pulls vctrl low.
  assign faster    = hi_i | (harm_i & harm_last_q);
  assign slower    = lo_i & ~harm_i;
  assign in_window = ~(hi_i | lo_i | early_i | late_i | harm_i);

  // collect codes only in measure, once the detector has run a whole cycle
  assign vote_clear_o = state_q != StMeasure;
  assign vote_push_o  = state_q == StMeasure && sample_fresh_i;

  always_comb begin
    state_d         = state_q;
    band_d          = band_q;
    wait_d          = wait_q;
    good_d          = good_q;
    bad_d           = bad_q;
    harm_last_d     = harm_last_q;
    no_transition_d = no_transition_q;
    rail_d          = rail_q;
    lost_d          = lost_q;

    unique case (state_q)
      StOff: begin
        state_d = StBias;
      end

      StBias: begin
        wait_d = wait_q + 4'd1;
        if (wait_q == 4'(BiasCycles - 1)) begin
          state_d = StMeasure;
        end
      end

      // stay and flag it when the vote finds no transition, rather than guess a band
      StMeasure: begin
        if (vote_valid_i && vote_found_i) begin
          band_d          = band_pick_i;
          no_transition_d = 1'b0;
          state_d         = StBand;
        end else if (vote_valid_i) begin
          no_transition_d = 1'b1;
        end
      end

      StBand: begin
        state_d = StAcquire;
      end

      // skip the first sample after run rises, which was taken while the line was stopped
      StAcquire: begin
        if (!blank_q) begin
          harm_last_d = harm_i;
          if (faster) begin
            good_d = '0;
            if (band_q == 3'd0) begin
              rail_d = 1'b1;
            end else begin
              band_d  = band_q - 3'd1;
              state_d = StStep;
            end
          end else if (slower) begin
            good_d = '0;
            if (band_q == 3'd7) begin
              rail_d = 1'b1;
            end else begin
              band_d  = band_q + 3'd1;
              state_d = StStep;
            end
          end else if (in_window) begin
            good_d = good_q + 5'd1;
            if (good_q == 5'(LockSamples - 1)) begin
              state_d = StTrack;
            end
          end else begin
            good_d = '0;
          end
        end
      end

      // line held in reset and vctrl preset while the new band settles
      StStep: begin
        wait_d = wait_q + 4'd1;
        if (wait_q == 4'(PresetCycles - 1)) begin
          state_d = StAcquire;
        end
      end

      StTrack: begin
        if (in_window) begin
          bad_d = '0;
        end else begin
          bad_d = bad_q + 3'd1;
          if (bad_q == 3'(LossSamples - 1)) begin
            lost_d  = 1'b1;
            state_d = StMeasure;
          end
        end
      end

      default: begin
        state_d = StOff;
      end
    endcase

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
      state_q         <= StOff;
      band_q          <= '0;
      wait_q          <= '0;
      good_q          <= '0;
      bad_q           <= '0;
      harm_last_q     <= 1'b0;
      blank_q         <= 1'b0;
      no_transition_q <= 1'b0;
      rail_q          <= 1'b0;
      lost_q          <= 1'b0;
    end else begin
      state_q         <= state_d;
      band_q          <= band_d;
      wait_q          <= wait_d;
      good_q          <= good_d;
      bad_q           <= bad_d;
      harm_last_q     <= harm_last_d;
      blank_q         <= state_d == StAcquire && state_q != StAcquire;
      no_transition_q <= no_transition_d;
      rail_q          <= rail_d;
      lost_q          <= lost_d;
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
      run_o     <= state_d == StAcquire || state_d == StTrack;
      preset_o  <= !(state_d == StAcquire || state_d == StTrack);
      td_en_o   <= state_d == StMeasure;
      bias_en_o <= state_d != StOff;
      lock_o    <= state_d == StTrack;
    end
  end

  assign band_o          = band_q;
  assign no_transition_o = no_transition_q;
  assign rail_o          = rail_q;
  assign lost_o          = lost_q;

endmodule
