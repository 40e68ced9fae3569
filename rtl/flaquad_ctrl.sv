// flaquad controller

module flaquad_ctrl #(
  parameter int unsigned     BiasCycles     = 4,
  // three time constants of vpre into vctrl (about 50 ns) at 600 MHz
  parameter int unsigned     PresetCycles   = 12,
  parameter int unsigned     LockSamples    = 16,
  parameter int unsigned     LossSamples    = 4,
  // trim loop waits in clk8 cycles at 600 MHz: 5 tau (2 us) of the qed averages after a sel or
  // trim change, tau after a chop change, and two cycles after an offset code change
  parameter int unsigned     SettleCycles   = 150,
  parameter int unsigned     ChopCycles     = 30,
  parameter int unsigned     CalWaitCycles  = 2,
  // a trim step needs at least 16 + DecisiveMargin late (or at most 16 - DecisiveMargin) of
  // 32 decisions, 16 in each chop state
  parameter int unsigned     DecisiveMargin = 8,
  // Least count for bands 7 down to 1, fitted from the line and detector benches at every
  // crossing of 1.14 and 1.26 V with -40 and 125 C for tt, ss and ff, so that every period from
  // 300 to 600 MHz lands inside its band's control window. Counts 26 and 27 share band 4, because
  // 600 MHz at fast reads either. These are the reset values of the threshold registers.
  parameter logic [41:0]     BandThresholds = {6'd40, 6'd33, 6'd28, 6'd24, 6'd20, 6'd18, 6'd16}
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
  output logic [3:0]  load_o,
  output logic [1:0]  sel_o,
  output logic        chop_o,
  output logic        cal_o,
  output logic [5:0]  otrim_o,
  output logic        lock_o,

  output logic        no_transition_o,
  output logic        rail_o,
  output logic        band_gap_o,
  output logic        lost_o,

  // register port, on clk8
  input  logic [3:0]  addr_i,
  input  logic [7:0]  wdata_i,
  input  logic        we_i,
  output logic [7:0]  rdata_o
);

  localparam logic [5:0] TrimMiddle = 6'd32;

  // register addresses
  localparam logic [3:0] AddrCtrl      = 4'h0;
  localparam logic [3:0] AddrStatus    = 4'h1;
  localparam logic [3:0] AddrState     = 4'h2;
  localparam logic [3:0] AddrCount     = 4'h3;
  localparam logic [3:0] AddrBand      = 4'h4;
  localparam logic [3:0] AddrTrim0     = 4'h5;
  localparam logic [3:0] AddrTrim3     = 4'h8;
  localparam logic [3:0] AddrThreshSel = 4'h9;
  localparam logic [3:0] AddrThresh    = 4'hA;
  localparam logic [3:0] AddrLockWin   = 4'hB;

  // STATUS bits
  localparam int unsigned StLock         = 0;
  localparam int unsigned StLost         = 1;
  localparam int unsigned StRail         = 2;
  localparam int unsigned StBandGap      = 3;
  localparam int unsigned StHarm         = 4;
  localparam int unsigned StNoTransition = 5;
  localparam int unsigned StTrimEnd      = 6;
  localparam int unsigned StBadWrite     = 7;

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
  logic        hi_q, lo_q, early_q, late_q, harm_q, qsign_q;

  always_ff @(posedge clk_i or negedge rst_n) begin
    if (!rst_n) begin
      td_q_q     <= '0;
      td_fresh_q <= 1'b0;
      hi_q       <= 1'b0;
      lo_q       <= 1'b0;
      early_q    <= 1'b0;
      late_q     <= 1'b0;
      harm_q     <= 1'b0;
      qsign_q    <= 1'b0;
    end else begin
      td_q_q     <= td_q_i;
      td_fresh_q <= td_en_o;
      hi_q       <= hi_i;
      lo_q       <= lo_i;
      early_q    <= early_i;
      late_q     <= late_i;
      harm_q     <= harm_i;
      qsign_q    <= qsign_i;
    end
  end

  // A wrong flop repeats in every sample, so the vote over samples can't remove it. Each bit is
  // replaced by the majority of itself and its two neighbours first. The end bits keep their value.
  logic [63:0] td_clean;

  assign td_clean = {td_q_q[63],
                     (td_q_q[61:0] & td_q_q[62:1]) | (td_q_q[62:1] & td_q_q[63:2])
                     | (td_q_q[61:0] & td_q_q[63:2]),
                     td_q_q[0]};

  // registers
  logic        enable_q, auto_trim_q, hold_q, force_q;
  logic        restart_q;
  logic [2:0]  force_band_q;
  logic [7:1]  flags_q;
  logic [5:0]  count_q;
  logic [3:0][5:0] trim_target_q;
  logic [2:0]  thresh_sel_q;
  logic [41:0] thresholds_q;
  logic [4:0]  lock_samples_q;
  logic [2:0]  loss_samples_q;
  logic [7:0]  rdata_q;

  // trim loop
  typedef enum logic [2:0] {
    TrIdle,
    TrCal,
    TrSettle,
    TrChop0,
    TrChopSettle,
    TrChop1,
    TrDecide,
    TrStop
  } trim_e;

  localparam int unsigned Decisions = 16;

  trim_e      trim_state_q, trim_state_d;
  logic [7:0] trim_wait_q, trim_wait_d;
  logic [4:0] taken_q, taken_d;
  logic [5:0] ones_q, ones_d;
  logic [2:0] cal_bit_q, cal_bit_d;
  logic [5:0] otrim_q, otrim_d;
  logic [1:0] trim_phase_q, trim_phase_d;
  logic       trim_run;
  logic       trim_step;
  logic [5:0] trim_step_code;
  logic       trim_end_event;
  logic [5:0] ones_next;
  logic       last_decision;
  logic [5:0] phase_code;
  logic       trim_want;
  logic       trim_want_up;
  logic       trim_refused;

  // Step history of each phase. reversed marks a last step that turned back on the one before
  // it, and held a last two steps that both did, so both went between the same two codes.
  logic [3:0] stepped_q, step_up_q, reversed_q, held_q;

  // encode, vote, pick the band
  logic [5:0] count;
  logic       found;
  logic       vote_clear, vote_push, vote_valid, vote_found;
  logic [5:0] vote_count;
  logic [2:0] band_pick;
  logic [2:0] state;
  logic       lock_seq;
  logic       no_transition_event, rail_event, band_gap_event, harm_event, lost_event;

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
    .thresholds_i (thresholds_q),
    .count_i      (vote_count),
    .band_o       (band_pick)
  );

  // sequence
  flaquad_seq #(
    .BiasCycles   (BiasCycles),
    .PresetCycles (PresetCycles)
  ) u_seq (
    .clk_i,
    .rst_ni          (rst_n),
    .enable_i        (enable_q),
    .restart_i       (restart_q),
    .force_i         (force_q),
    .force_band_i    (force_band_q),
    .lock_samples_i  (lock_samples_q),
    .loss_samples_i  (loss_samples_q),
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
    .state_o         (state),
    .no_transition_o (no_transition_event),
    .rail_o          (rail_event),
    .band_gap_o      (band_gap_event),
    .harm_o          (harm_event),
    .lost_o          (lost_event)
  );

  // A stopped reference stops clk8, so lock falls and lost rises through gates from the
  // asynchronously cleared ref_ok copy. The sequencer records the loss when clk8 returns.
  assign lock_o          = lock_seq & ref_ok_q;
  assign lost_o          = flags_q[StLost] | (run_o & ~ref_ok_q);
  assign rail_o          = flags_q[StRail];
  assign band_gap_o      = flags_q[StBandGap];
  assign no_transition_o = flags_q[StNoTransition];

  // A write to an unused or read-only address, or of a value outside the field, is ignored and
  // flagged.
  logic       write_ok;
  logic [3:0] trim_index;

  assign trim_index = addr_i - AddrTrim0;

  always_comb begin
    write_ok = 1'b0;
    unique case (addr_i)
      AddrCtrl:      write_ok = wdata_i[7:5] == '0;
      AddrStatus:    write_ok = 1'b1;
      AddrBand:      write_ok = wdata_i[7:3] == '0;
      AddrThreshSel: write_ok = wdata_i[7:3] == '0 && wdata_i[2:0] != 3'd0;
      AddrThresh:    write_ok = wdata_i[7:6] == '0;
      AddrLockWin:   write_ok = wdata_i[4:0] != '0 && wdata_i[7:5] != '0;
      default:       write_ok = addr_i >= AddrTrim0 && addr_i <= AddrTrim3 && wdata_i[7:6] == '0;
    endcase
  end

  // control and limit registers
  always_ff @(posedge clk_i or negedge rst_n) begin
    if (!rst_n) begin
      enable_q       <= 1'b1;
      auto_trim_q    <= 1'b0;
      hold_q         <= 1'b0;
      force_q        <= 1'b0;
      restart_q      <= 1'b0;
      force_band_q   <= '0;
      thresh_sel_q   <= 3'd1;
      thresholds_q   <= BandThresholds;
      lock_samples_q <= 5'(LockSamples);
      loss_samples_q <= 3'(LossSamples);
    end else begin
      restart_q <= 1'b0;
      if (we_i && write_ok) begin
        unique case (addr_i)
          AddrCtrl: begin
            {restart_q, force_q, hold_q, auto_trim_q, enable_q} <= wdata_i[4:0];
          end
          AddrBand:      force_band_q <= wdata_i[2:0];
          AddrThreshSel: thresh_sel_q <= wdata_i[2:0];
          AddrThresh:    thresholds_q[6*(thresh_sel_q-3'd1) +: 6] <= wdata_i[5:0];
          AddrLockWin:   {loss_samples_q, lock_samples_q} <= wdata_i;
          default: begin
          end
        endcase
      end
    end
  end

  // Sticky flags: an event sets its flag, writing one to it clears it, and a set wins.
  logic [7:1] flag_events;

  assign flag_events[StLost]         = lost_event;
  assign flag_events[StRail]         = rail_event;
  assign flag_events[StBandGap]      = band_gap_event;
  assign flag_events[StHarm]         = harm_event;
  assign flag_events[StNoTransition] = no_transition_event;
  assign flag_events[StTrimEnd]      = trim_end_event;
  assign flag_events[StBadWrite]     = we_i && !write_ok;

  always_ff @(posedge clk_i or negedge rst_n) begin
    if (!rst_n) begin
      flags_q <= '0;
    end else if (we_i && addr_i == AddrStatus) begin
      flags_q <= (flags_q & ~wdata_i[7:1]) | flag_events;
    end else begin
      flags_q <= flags_q | flag_events;
    end
  end

  // keep the last count that the vote found
  always_ff @(posedge clk_i or negedge rst_n) begin
    if (!rst_n) begin
      count_q <= '0;
    end else if (vote_valid && vote_found) begin
      count_q <= vote_count;
    end
  end

  // TRIM registers. Hold freezes the codes, so writes are ignored while it is set. A write wins
  // over a step of the trim loop in the same cycle.
  always_ff @(posedge clk_i or negedge rst_n) begin
    if (!rst_n) begin
      trim_target_q <= {4{TrimMiddle}};
    end else if (we_i && write_ok && !hold_q && addr_i >= AddrTrim0 && addr_i <= AddrTrim3) begin
      trim_target_q[trim_index[1:0]] <= wdata_i[5:0];
    end else if (trim_step) begin
      trim_target_q[trim_phase_q] <= trim_step_code;
    end
  end

  // The trim cell registers its code while its synchronised load is high, so a new code is
  // applied one clk8 after load falls, and load rises again one clk8 after that.
  logic [3:0][5:0] trim_q;
  logic [3:0]      load_q;

  always_ff @(posedge clk_i or negedge rst_n) begin
    if (!rst_n) begin
      trim_q <= {4{TrimMiddle}};
      load_q <= '0;
    end else begin
      for (int unsigned i = 0; i < 4; i++) begin
        if (trim_target_q[i] != trim_q[i]) begin
          if (load_q[i]) begin
            load_q[i] <= 1'b0;
          end else begin
            trim_q[i] <= trim_target_q[i];
          end
        end else begin
          load_q[i] <= 1'b1;
        end
      end
    end
  end

  assign trim0_o = trim_q[0];
  assign trim1_o = trim_q[1];
  assign trim2_o = trim_q[2];
  assign trim3_o = trim_q[3];
  assign load_o  = load_q;

  // read the addressed register into a flop, so rdata_o changes only on clk8
  logic [7:0] read_value;

  always_comb begin
    unique case (addr_i)
      AddrCtrl:      read_value = {4'b0, force_q, hold_q, auto_trim_q, enable_q};
      AddrStatus:    read_value = {flags_q, lock_o};
      AddrState:     read_value = {5'b0, state};
      AddrCount:     read_value = {2'b0, count_q};
      AddrBand:      read_value = {5'b0, band_o};
      AddrThreshSel: read_value = {5'b0, thresh_sel_q};
      AddrThresh:    read_value = {2'b0, thresholds_q[6*(thresh_sel_q-3'd1) +: 6]};
      AddrLockWin:   read_value = {loss_samples_q, lock_samples_q};
      default: begin
        if (addr_i >= AddrTrim0 && addr_i <= AddrTrim3) begin
          read_value = {2'b0, trim_target_q[trim_index[1:0]]};
        end else begin
          read_value = '0;
        end
      end
    endcase
  end

  always_ff @(posedge clk_i or negedge rst_n) begin
    if (!rst_n) begin
      rdata_q <= '0;
    end else begin
      rdata_q <= read_value;
    end
  end

  assign rdata_o = rdata_q;

  // Trim loop, while locked with auto-trim on and hold off. The comparator's offset is cancelled
  // first by a binary search of otrim with cal on, keeping each trial bit that a majority of its
  // 16 decisions still reads as high. Phases 1 to 3 are then visited in turn: sel, settle, 16
  // decisions at chop 0, chop 1, settle, 16 more, and at most one code step. qsign is already
  // swapped back inside qed, so a 1 reads as late in both chop states.

  assign trim_run      = auto_trim_q && !hold_q && lock_o;
  assign ones_next     = ones_q + 6'(qsign_q);
  assign last_decision = taken_q == 5'(Decisions - 1);
  assign phase_code    = trim_target_q[trim_phase_q];

  always_comb begin
    trim_state_d   = trim_state_q;
    trim_wait_d    = trim_wait_q;
    taken_d        = taken_q;
    ones_d         = ones_q;
    cal_bit_d      = cal_bit_q;
    otrim_d        = otrim_q;
    trim_phase_d   = trim_phase_q;
    trim_step      = 1'b0;
    trim_step_code = phase_code;
    trim_end_event = 1'b0;

    unique case (trim_state_q)
      TrIdle: begin
        trim_state_d = TrCal;
        cal_bit_d    = 3'd5;
        otrim_d      = 6'b10_0000;
      end

      // try each otrim bit from the top
      TrCal: begin
        if (trim_wait_q != 8'(CalWaitCycles)) begin
          trim_wait_d = trim_wait_q + 8'd1;
        end else begin
          taken_d = taken_q + 5'd1;
          ones_d  = ones_next;
          if (last_decision) begin
            taken_d     = '0;
            ones_d      = '0;
            trim_wait_d = '0;
            if (ones_next <= 6'(Decisions / 2)) begin
              otrim_d[cal_bit_q] = 1'b0;
            end
            if (cal_bit_q != 3'd0) begin
              cal_bit_d              = cal_bit_q - 3'd1;
              otrim_d[cal_bit_q-1]   = 1'b1;
            end else if (otrim_d == 6'd0 || otrim_d == 6'd63) begin
              trim_end_event = 1'b1;
              trim_state_d   = TrStop;
            end else begin
              trim_phase_d = 2'd1;
              trim_state_d = TrSettle;
            end
          end
        end
      end

      TrSettle: begin
        trim_wait_d = trim_wait_q + 8'd1;
        if (trim_wait_q == 8'(SettleCycles - 1)) begin
          trim_wait_d  = '0;
          trim_state_d = TrChop0;
        end
      end

      TrChop0: begin
        taken_d = taken_q + 5'd1;
        ones_d  = ones_next;
        if (last_decision) begin
          taken_d      = '0;
          trim_state_d = TrChopSettle;
        end
      end

      TrChopSettle: begin
        trim_wait_d = trim_wait_q + 8'd1;
        if (trim_wait_q == 8'(ChopCycles - 1)) begin
          trim_wait_d  = '0;
          trim_state_d = TrChop1;
        end
      end

      TrChop1: begin
        taken_d = taken_q + 5'd1;
        ones_d  = ones_next;
        if (last_decision) begin
          taken_d      = '0;
          trim_state_d = TrDecide;
        end
      end

      // A late phase gets a smaller code, which switches in less capacitance. A code at an end
      // that must go further is flagged and stays. A skew between two codes reads decisive at
      // both, so the code would turn back on every visit. The second turn between the same pair
      // is still taken, because it rests on the latest readings of the neighbours, and the phase
      // then holds until a decisive step away from the pair or a restart of the loop.
      TrDecide: begin
        if (trim_want && !trim_refused) begin
          if (trim_want_up ? phase_code == 6'd63 : phase_code == 6'd0) begin
            trim_end_event = 1'b1;
          end else begin
            trim_step      = 1'b1;
            trim_step_code = trim_want_up ? phase_code + 6'd1 : phase_code - 6'd1;
          end
        end
        ones_d       = '0;
        trim_phase_d = trim_phase_q == 2'd3 ? 2'd1 : trim_phase_q + 2'd1;
        trim_state_d = TrSettle;
      end

      // the offset could not be cancelled: the codes stay until the loop is started again
      TrStop: begin
      end

      default: begin
        trim_state_d = TrIdle;
      end
    endcase

    if (!trim_run) begin
      trim_state_d = TrIdle;
      trim_wait_d  = '0;
      taken_d      = '0;
      ones_d       = '0;
      trim_step    = 1'b0;
    end
  end

  // a decisive count of decisions and its direction
  assign trim_want_up = ones_q <= 6'(Decisions - DecisiveMargin);
  assign trim_want    = trim_want_up || ones_q >= 6'(Decisions + DecisiveMargin);
  assign trim_refused = held_q[trim_phase_q] && trim_want_up != step_up_q[trim_phase_q];

  // forget the history on a restart of the loop, and for a phase whose code is written
  always_ff @(posedge clk_i or negedge rst_n) begin
    if (!rst_n) begin
      stepped_q  <= '0;
      step_up_q  <= '0;
      reversed_q <= '0;
      held_q     <= '0;
    end else begin
      for (int unsigned i = 0; i < 4; i++) begin
        if (trim_state_q == TrIdle || (we_i && write_ok && !hold_q && addr_i == AddrTrim0 + 4'(i))) begin
          stepped_q[i]  <= 1'b0;
          reversed_q[i] <= 1'b0;
          held_q[i]     <= 1'b0;
        end else if (trim_step && trim_phase_q == 2'(i)) begin
          stepped_q[i]  <= 1'b1;
          step_up_q[i]  <= trim_want_up;
          reversed_q[i] <= stepped_q[i] && trim_want_up != step_up_q[i];
          held_q[i]     <= reversed_q[i] && trim_want_up != step_up_q[i];
        end
      end
    end
  end

  always_ff @(posedge clk_i or negedge rst_n) begin
    if (!rst_n) begin
      trim_state_q <= TrIdle;
      trim_wait_q  <= '0;
      taken_q      <= '0;
      ones_q       <= '0;
      cal_bit_q    <= '0;
      otrim_q      <= 6'd32;
      trim_phase_q <= 2'd1;
    end else begin
      trim_state_q <= trim_state_d;
      trim_wait_q  <= trim_wait_d;
      taken_q      <= taken_d;
      ones_q       <= ones_d;
      cal_bit_q    <= cal_bit_d;
      otrim_q      <= otrim_d;
      trim_phase_q <= trim_phase_d;
    end
  end

  // qed controls leave flops fed from the next state
  logic [1:0] sel_q;
  logic       chop_q, cal_q;

  always_ff @(posedge clk_i or negedge rst_n) begin
    if (!rst_n) begin
      sel_q  <= '0;
      chop_q <= 1'b0;
      cal_q  <= 1'b0;
    end else begin
      sel_q  <= trim_state_d == TrIdle || trim_state_d == TrCal || trim_state_d == TrStop ?
                2'd0 : trim_phase_d;
      chop_q <= trim_state_d == TrChopSettle || trim_state_d == TrChop1;
      cal_q  <= trim_state_d == TrCal;
    end
  end

  assign sel_o   = sel_q;
  assign chop_o  = chop_q;
  assign cal_o   = cal_q;
  assign otrim_o = otrim_q;

endmodule
