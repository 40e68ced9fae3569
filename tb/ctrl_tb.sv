// Controller testbench around a behavioural line and detector
`timescale 1ns / 1ps

module ctrl_tb;

  localparam int BiasCycles   = 4;
  localparam int PresetCycles = 12;
  localparam int VoteDepth    = 5;

  // clk8 edges from the enable to run, with a clean count. The reset synchroniser releases on
  // edge 2 and the sequence leaves off on edge 3. Bias then takes BiasCycles, the first detector
  // sample is taken one edge later, the vote fills on VoteDepth more, and the band is set on the
  // next edge. Run rises on the edge after it, unless the preset, which starts with bias on
  // edge 3, is still short of PresetCycles:
  //   RunCycles = max(3 + BiasCycles + 1 + VoteDepth + 2, 3 + PresetCycles) = max(15, 15)
  localparam int RunCycles  = 15;

  // Reference cycles from the enable edge to the clk8 edge on which run rises, counted as
  // reference falling edges. div8 is held in reset with the controller, so its first clk8 edge is
  // the fourth falling edge after the enable, and every later one comes eight falling edges on:
  //   BandChoiceCycles = 4 + 8 * (RunCycles - 1)
  localparam int BandChoiceCycles = 4 + 8 * (RunCycles - 1);

  localparam int TraceDepth = 400;

  // reference and corner knobs
  real period     = 2.0;
  real duty       = 0.5;
  real tau_td     = 0.1;
  real line_scale = 1.0;
  real loop_gain  = 0.05;
  real window_ns  = 0.04;
  real fast_scale = 1.0;
  real slow_scale = 1.0;

  // fault injection
  logic [31:0] glitch_mask      = '0;
  logic [31:0] no_edge_mask     = '0;
  logic [63:0] stuck_low        = '0;
  logic [63:0] stuck_high       = '0;
  int          word_count       = 0;
  real         glitch_factor    = 0.75;
  bit          first_pairing_two = 1'b0;
  bit          harm_force       = 1'b0;
  bit          direct           = 1'b0;
  logic        d_hi, d_lo, d_early, d_late, d_harm;

  // ref, which stays low while ref_stop is set
  logic ref_clk  = 1'b0;
  bit   ref_stop = 1'b0;

  initial begin
    forever begin
      if (ref_stop) wait (!ref_stop);
      ref_clk = 1'b1;
      #(period * duty);
      ref_clk = 1'b0;
      #(period * (1.0 - duty));
    end
  end

  logic rst_n = 1'b1;

  // behavioural div8: a four-stage Johnson ring on ref falling, reset with the controller
  logic [3:0] johnson = '0;
  logic       clk8;
  int         ref_falls = 0;

  always @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) johnson <= '0;
    else johnson <= {johnson[2:0], ~johnson[3]};
  end

  assign clk8 = johnson[3];

  always @(negedge ref_clk) begin
    if (rst_n) ref_falls = ref_falls + 1;
  end

  // refok: a one-shot retriggered by clk8 that falls RefOkHold after the last edge
  localparam real RefOkHold = 60.0;
  logic ref_ok = 1'b0;
  real  last_clk8 = 0.0;

  always @(posedge clk8) begin
    last_clk8 = $realtime;
    ref_ok <= #0.2 1'b1;
  end

  always begin
    #2;
    if (ref_ok && $realtime - last_clk8 > RefOkHold) ref_ok = 1'b0;
  end

  // device under test
  logic [63:0] td_q  = '0;
  logic        m_hi = 1'b0, m_lo = 1'b0, m_early = 1'b0, m_late = 1'b1, m_harm = 1'b0;
  logic        hi, lo, early, late, harm;
  logic [2:0]  band;
  logic        run, preset, td_en, bias_en, lock, no_transition, rail, band_gap, lost, chop;
  logic [3:0]  load;
  logic [3:0]  addr  = '0;
  logic [7:0]  wdata = '0;
  logic        we    = 1'b0;
  logic [7:0]  rdata;
  logic [5:0]  trim0, trim1, trim2, trim3;
  logic [1:0]  sel;
  logic        cal;
  logic [5:0]  otrim;
  logic        qsign = 1'b0;

  assign hi    = direct ? d_hi    : m_hi;
  assign lo    = direct ? d_lo    : m_lo;
  assign early = direct ? d_early : m_early;
  assign late  = direct ? d_late  : m_late;
  assign harm  = direct ? d_harm  : (m_harm | harm_force);

  flaquad_ctrl #(
    .BiasCycles (BiasCycles)
  ) dut (
    .clk_i           (clk8),
    .rst_ni          (rst_n),
    .ref_ok_i        (ref_ok),
    .td_q_i          (td_q),
    .hi_i            (hi),
    .lo_i            (lo),
    .early_i         (early),
    .late_i          (late),
    .harm_i          (harm),
    .qsign_i         (qsign),
    .band_o          (band),
    .run_o           (run),
    .preset_o        (preset),
    .td_en_o         (td_en),
    .bias_en_o       (bias_en),
    .trim0_o         (trim0),
    .trim1_o         (trim1),
    .trim2_o         (trim2),
    .trim3_o         (trim3),
    .load_o          (load),
    .sel_o           (sel),
    .chop_o          (chop),
    .cal_o           (cal),
    .otrim_o         (otrim),
    .lock_o          (lock),
    .no_transition_o (no_transition),
    .rail_o          (rail),
    .band_gap_o      (band_gap),
    .lost_o          (lost),
    .addr_i          (addr),
    .wdata_i         (wdata),
    .we_i            (we),
    .rdata_o         (rdata)
  );

  // behavioural line and detectors

  // vctrl as a share of its window (0 at V_lo, 1 at V_hi, 0.5 at the preset)
  real u        = 0.5;
  real delay_ns = 0.0;
  int  pairing  = 1;
  bit  running  = 1'b0;
  bit  long_start = 1'b0;
  int  captures = 0;

  // Each band spans a factor of two in delay and the next band is 16 % slower, so that with
  // tau_td = 0.1 ns every count of the shipped table lands inside its band's window.
  function automatic real band_fast(int b);
    return 0.95 * (1.16 ** b);
  endfunction

  function automatic real band_slow(int b);
    return 1.9 * (1.16 ** b);
  endfunction

  // tap 8 delay, scaled with the detector cells as corners move both
  function automatic real line_delay(int b, real x);
    real scale, fast, slow;
    scale = line_scale * tau_td / 0.1;
    fast  = band_fast(b) * fast_scale;
    slow  = band_slow(b) * slow_scale;
    return scale * (slow - (slow - fast) * x);
  endfunction

  // level of ref a time x before one of its rising edges
  function automatic bit ref_before(real x);
    real r;
    r = x - period * $floor(x / period);
    return r >= (1.0 - duty) * period;
  endfunction

  // The phase model's fitted line, pump, vctrl node, rail ladder and detector, read from the
  // table that model/logic_table.py writes from the tt block runs. With model_line set, the
  // bench's line, pump, rails and detector are these in place of the behavioural ones.
  localparam int MaxPoints = 512;

  bit  model_line    = 1'b0;
  bit  model_pending = 1'b0;
  bit  model_ready   = 1'b0;
  real v_ctrl        = 0.0;
  real ml_ladder [4];
  real ml_node [2];
  real ml_detector [5];
  int  ml_line_points, ml_pump_points, ml_pump_errors;
  real ml_line_first, ml_line_step, ml_pump_first, ml_pump_step, ml_error_first, ml_error_step;
  real ml_line [8 * MaxPoints];
  real ml_pump [16 * MaxPoints];

  // read one labelled group of the table, or fail
  function automatic bit table_label(int fd, string want);
    string label;
    int    n;
    n = $fscanf(fd, "%s", label);
    if (n != 1 || label != want) $display("model table: %s expected, %s found", want, label);
    return n == 1 && label == want;
  endfunction

  real table_values [16 * MaxPoints];

  function automatic bit table_numbers(int fd, int count);
    for (int k = 0; k < count; k++) begin
      if ($fscanf(fd, "%f", table_values[k]) != 1) return 1'b0;
    end
    return 1'b1;
  endfunction

  task automatic load_model(string path);
    int  fd, c, n;
    bit  ok;
    model_ready = 1'b0;
    fd = $fopen(path, "r");
    if (fd == 0) begin
      $display("model table: can't open %s", path);
      return;
    end

    // skip the comment lines
    c = $fgetc(fd);
    while (c == "#") begin
      while (c != "\n" && c != -1) c = $fgetc(fd);
      c = $fgetc(fd);
    end
    n = $ungetc(c, fd);

    ok = table_label(fd, "ladder") && table_numbers(fd, 4);
    for (int k = 0; k < 4; k++) ml_ladder[k] = table_values[k];
    ok = ok && table_label(fd, "node") && table_numbers(fd, 2);
    for (int k = 0; k < 2; k++) ml_node[k] = table_values[k];
    ok = ok && table_label(fd, "detector") && table_numbers(fd, 5);
    for (int k = 0; k < 5; k++) ml_detector[k] = table_values[k];
    ok = ok && table_label(fd, "line") && table_numbers(fd, 3);
    ml_line_points = int'(table_values[0]);
    ml_line_first  = table_values[1];
    ml_line_step   = table_values[2];
    ok = ok && ml_line_points > 1 && ml_line_points <= MaxPoints && ml_line_step > 0.0;
    for (int b = 0; b < 8 && ok; b++) begin
      ok = table_numbers(fd, ml_line_points);
      for (int k = 0; k < ml_line_points; k++) ml_line[b * ml_line_points + k] = table_values[k];
    end
    ok = ok && table_label(fd, "pump") && table_numbers(fd, 6);
    ml_pump_points = int'(table_values[0]);
    ml_pump_first  = table_values[1];
    ml_pump_step   = table_values[2];
    ml_pump_errors = int'(table_values[3]);
    ml_error_first = table_values[4];
    ml_error_step  = table_values[5];
    ok = ok && ml_pump_points > 1 && ml_pump_errors > 1 && ml_pump_points * ml_pump_errors <= 16 * MaxPoints
         && ml_pump_step > 0.0 && ml_error_step > 0.0;
    if (ok) begin
      ok = table_numbers(fd, ml_pump_points * ml_pump_errors);
      for (int k = 0; k < ml_pump_points * ml_pump_errors; k++) ml_pump[k] = table_values[k];
    end
    ok = ok && table_label(fd, "end") && ml_node[0] > 0.0 && ml_node[1] > 0.0;
    $fclose(fd);
    model_ready = ok;
    $display("model table %s: %s", path, ok ? "read" : "unreadable");
  endtask

  // where x falls on a grid of points, held at its ends, and the lower point of its step
  function automatic real grid_at(real x, real first, real step, int points);
    real at;
    at = (x - first) / step;
    if (at < 0.0) at = 0.0;
    if (at > points - 1) at = points - 1;
    return at;
  endfunction

  function automatic int grid_low(real at, int points);
    int k;
    k = int'($floor(at));
    return k > points - 2 ? points - 2 : k;
  endfunction

  function automatic real model_delay(int b, real v);
    real at, share;
    int  k;
    at    = grid_at(v, ml_line_first, ml_line_step, ml_line_points);
    k     = grid_low(at, ml_line_points);
    share = at - k;
    return ml_line[b * ml_line_points + k] * (1.0 - share) + ml_line[b * ml_line_points + k + 1] * share;
  endfunction

  // pump charge (fC) for a tap 8 error (ns) at vctrl v
  function automatic real model_charge(real error_ns, real v);
    real at_v, at_e, share_v, share_e, low, high;
    int  i, k;
    at_v    = grid_at(v, ml_pump_first, ml_pump_step, ml_pump_points);
    at_e    = grid_at(error_ns, ml_error_first, ml_error_step, ml_pump_errors);
    i       = grid_low(at_v, ml_pump_points);
    k       = grid_low(at_e, ml_pump_errors);
    share_v = at_v - i;
    share_e = at_e - k;
    low  = ml_pump[i * ml_pump_errors + k] * (1.0 - share_e) + ml_pump[i * ml_pump_errors + k + 1] * share_e;
    high = ml_pump[(i + 1) * ml_pump_errors + k] * (1.0 - share_e)
           + ml_pump[(i + 1) * ml_pump_errors + k + 1] * share_e;
    return low * (1.0 - share_v) + high * share_v;
  endfunction

  // detector flop i in steady state: high when the last edge to pass its cell was a rising one
  function automatic bit model_tap(int i);
    real sample, rise, fall, last_rise, last_fall;
    sample    = period + ml_detector[4];
    rise      = ml_detector[0] + i * ml_detector[1];
    fall      = duty * period + ml_detector[2] + i * ml_detector[3];
    last_rise = rise + $floor((sample - rise) / period) * period;
    last_fall = fall + $floor((sample - fall) / period) * period;
    return last_rise > last_fall;
  endfunction

  function automatic real tap8_delay(int b);
    return model_line ? model_delay(b, v_ctrl) : line_delay(b, u);
  endfunction

  // count the detector samples that the controller has taken since td_en rose
  always @(posedge clk8) begin
    if (td_en) captures = captures + 1;
    else captures = 0;
  end

  // pump, line, lock detector and detector line on each rising edge of ref
  always @(posedge ref_clk) begin
    real error;
    real tau;
    bit  no_edge;

    if (preset && model_line) v_ctrl = ml_ladder[1] + (v_ctrl - ml_ladder[1]) * $exp(-period / ml_node[1]);
    else if (preset) u = 0.5;

    // lockdet's period check: more than one reference edge between the admitted edge and tap 8's
    // first edge sets harm until run falls
    if (!run) begin
      running    = 1'b0;
      long_start = 1'b0;
    end else if (!running) begin
      running    = 1'b1;
      delay_ns   = tap8_delay(band);
      long_start = delay_ns > 2.0 * period;
      pairing    = (delay_ns >= 2.0 * period) ? int'($floor(delay_ns / period)) : 1;
      if (first_pairing_two) pairing = 2;
      first_pairing_two = 1'b0;
    end

    // UP (tap 8 late) raises vctrl and shortens the line
    if (running && model_line) begin
      delay_ns = model_delay(band, v_ctrl);
      v_ctrl   = v_ctrl + model_charge(delay_ns - pairing * period, v_ctrl) / ml_node[0] * 1e-3;
      if (v_ctrl > ml_ladder[3]) v_ctrl = ml_ladder[3];
      if (v_ctrl < 0.0) v_ctrl = 0.0;
      delay_ns = model_delay(band, v_ctrl);
    end else if (running) begin
      delay_ns = line_delay(band, u);
      u = u + loop_gain * (delay_ns - pairing * period) / (line_delay(band, 0.0) - line_delay(band, 1.0));
      if (u > 1.3) u = 1.3;
      if (u < -0.3) u = -0.3;
      delay_ns = line_delay(band, u);
    end
    if (running) begin
      error    = delay_ns - period * $floor(delay_ns / period + 0.5);
      m_late   = error > window_ns;
      m_early  = error < -window_ns;
      m_harm   = long_start || (ref_before(3.0 * delay_ns / 8.0) && !ref_before(5.0 * delay_ns / 8.0));
    end else begin
      m_late  = 1'b1;
      m_early = 1'b0;
      m_harm  = 1'b0;
    end

    // detector line, glitched for the samples named in the mask
    tau     = tau_td;
    no_edge = 1'b0;
    if (captures < 31 && glitch_mask[captures + 1]) tau = tau_td * glitch_factor;
    if (captures < 31 && no_edge_mask[captures + 1]) no_edge = 1'b1;
    // skip the cells while the detector is off, which is most of a trim walk
    td_q = '0;
    if (td_en && !no_edge) begin
      for (int i = 0; i < 64; i++) td_q[i] = model_line ? model_tap(i) : ref_before(i * tau);
    end
    if (td_en && word_count > 0) td_q = ((64'd1 << word_count) - 64'd1) & ~64'hf;
    td_q = td_en ? (td_q & ~stuck_low) | stuck_high : td_q;
  end

  // Behavioural qed. Each phase is off by its skew plus 1 ps a trim LSB from code 32, the four
  // spacing averages settle with tau = 400 ns, and the comparator has an offset, referred to a
  // spacing difference, that each otrim LSB above 32 lowers by 0.5 ps. It decides on clk8 falling,
  // and chop swaps its inputs, which is undone at its output.
  real skew [4]       = '{0.0, 0.0, 0.0, 0.0};
  real offset_ps      = 0.0;
  real spacing_avg [4] = '{0.0, 0.0, 0.0, 0.0};

  // A gate offset adds to one gate's average ahead of the chopper, so chopping can't remove it.
  real gate_offset [4] = '{0.0, 0.0, 0.0, 0.0};

  // Comparator flips land on chop decisions that the controller will count, picked by index
  // from a seeded draw. The index runs from the first such decision after the draw.
  localparam int FlipSpan = 1024;
  logic [FlipSpan-1:0] flip_mask = '0;
  int                  chop_decisions = 0;
  int                  flips_done     = 0;

  function automatic real phase_error(int k);
    logic [5:0] code;
    code = k == 0 ? trim0 : k == 1 ? trim1 : k == 2 ? trim2 : trim3;
    return skew[k] + (real'(code) - 32.0) * 1.0;
  endfunction

  always @(negedge clk8) begin
    real share, leading, trailing, residual;
    bit  decision;
    share = 1.0 - $exp(-8.0 * period / 400.0);
    for (int k = 0; k < 4; k++) begin
      spacing_avg[k] = spacing_avg[k]
                       + (phase_error((k + 1) % 4) - phase_error(k) - spacing_avg[k]) * share;
    end
    leading  = spacing_avg[(sel + 3) % 4] + gate_offset[(sel + 3) % 4];
    trailing = spacing_avg[sel] + gate_offset[sel];
    residual = offset_ps - (real'(otrim) - 32.0) * 0.5;
    if (cal) decision = residual > 0.0;
    else if (!chop) decision = leading - trailing + residual > 0.0;
    else decision = !(trailing - leading + residual > 0.0);

    // the controller takes this decision on its second clk8 edge from now, in the state it
    // enters on the first
    if (dut.trim_state_d == 3'd3 || dut.trim_state_d == 3'd5) begin
      if (chop_decisions < FlipSpan && flip_mask[chop_decisions]) begin
        decision   = !decision;
        flips_done = flips_done + 1;
      end
      chop_decisions = chop_decisions + 1;
    end
    qsign <= decision;
  end

  // rail comparators decide on clk8 falling
  always @(negedge clk8) begin
    m_hi = model_line ? v_ctrl > ml_ladder[2] : u > 1.0;
    m_lo = model_line ? v_ctrl < ml_ladder[0] : u < 0.0;
  end

  // trace, one entry per clk8 edge after the enable

  int   cycle = 0;
  logic [TraceDepth-1:0] tr_run;
  logic [TraceDepth-1:0] tr_preset;
  logic [TraceDepth-1:0] tr_td_en;
  logic [TraceDepth-1:0] tr_bias;
  logic [TraceDepth-1:0] tr_lock;
  logic [TraceDepth-1:0] tr_hi;
  logic [2:0] tr_band [TraceDepth];
  int         tr_refs [TraceDepth];

  // step one clk8 edge and record what the controller shows after it
  task automatic tick();
    @(posedge clk8);
    #0.01;
    cycle = cycle + 1;
    if (cycle < TraceDepth) begin
      tr_run[cycle]    = run;
      tr_preset[cycle] = preset;
      tr_td_en[cycle]  = td_en;
      tr_bias[cycle]   = bias_en;
      tr_lock[cycle]   = lock;
      tr_band[cycle]   = band;
      tr_hi[cycle]     = hi;
      tr_refs[cycle]   = ref_falls;
    end
  endtask

  task automatic ticks(int n);
    repeat (n) tick();
  endtask

  // checks

  int passed = 0;
  int failed = 0;
  int missed = 0;

  // A LISTED case asks more than the controller's rule gives: its miss is printed and listed, and
  // it does not count as a failed check.
  task automatic report(bit ok, bit listed, string name, string detail);
    if (ok) begin
      passed = passed + 1;
      $display("PASS %s: %s", name, detail);
    end else if (listed) begin
      missed = missed + 1;
      $display("-- listed miss %s: %s", name, detail);
    end else begin
      failed = failed + 1;
      $display("FAIL %s: %s", name, detail);
    end
  endtask

  task automatic check(bit ok, string name, string detail);
    report(ok, 1'b0, name, detail);
  endtask

  // release the enable a third of a period after a rising edge of ref
  task automatic enable();
    repeat (3) @(posedge ref_clk);
    #(period / 3.0);
    rst_n     = 1'b1;
    ref_falls = 0;
    cycle     = 0;
  endtask

  // reset with new knobs, then enable
  task automatic start(real per, real dty, real tau, real scale);
    rst_n             = 1'b0;
    period            = per;
    duty              = dty;
    tau_td            = tau;
    line_scale        = scale;
    fast_scale        = 1.0;
    slow_scale        = 1.0;
    glitch_mask       = '0;
    no_edge_mask      = '0;
    stuck_low         = '0;
    stuck_high        = '0;
    word_count        = 0;
    first_pairing_two = 1'b0;
    harm_force        = 1'b0;
    direct            = 1'b0;
    ref_stop          = 1'b0;
    skew              = '{0.0, 0.0, 0.0, 0.0};
    offset_ps         = 0.0;
    spacing_avg       = '{0.0, 0.0, 0.0, 0.0};
    gate_offset       = '{0.0, 0.0, 0.0, 0.0};
    flip_mask         = '0;
    chop_decisions    = 0;
    flips_done        = 0;
    {d_hi, d_lo, d_early, d_late, d_harm} = 5'b00010;
    u                 = 0.5;
    model_line        = model_pending;
    model_pending     = 1'b0;
    v_ctrl            = ml_ladder[1];
    running           = 1'b0;
    long_start        = 1'b0;
    for (int c = 0; c < TraceDepth; c++) begin
      {tr_run[c], tr_preset[c], tr_td_en[c], tr_bias[c], tr_lock[c], tr_hi[c]} = '0;
      tr_band[c] = '0;
      tr_refs[c] = 0;
    end
    enable();
  endtask

  function automatic int first_high(input logic [TraceDepth-1:0] trace, input int from, input int upto);
    for (int c = from; c <= upto && c < TraceDepth; c++) begin
      if (trace[c]) return c;
    end
    return -1;
  endfunction

  // run-low stretches after the first start, and bands changed while the line ran
  task automatic count_steps(input int from, input int upto, output int steps, output int longest,
                             output int bad_preset, output int band_moves_running);
    int low;
    steps = 0;
    longest = 0;
    low = 0;
    bad_preset = 0;
    band_moves_running = 0;
    for (int c = from + 1; c <= upto && c < TraceDepth; c++) begin
      if (!tr_run[c]) begin
        if (tr_run[c-1]) steps = steps + 1;
        low = low + 1;
        if (low > longest) longest = low;
        if (!tr_preset[c]) bad_preset = bad_preset + 1;
      end else begin
        low = 0;
      end
      if (tr_band[c] != tr_band[c-1] && tr_run[c]) band_moves_running = band_moves_running + 1;
    end
  endtask

  int band_choice_cycles = -1;

  // the shipped thresholds of bands 1 to 7
  int shipped [7] = '{16, 18, 20, 24, 28, 33, 40};

  int flip_seeds [3] = '{1, 2, 3};

  // wait for run, check the band and the timing, then wait for lock
  task automatic clean_case(string name, real per, real dty, real tau, int want_band);
    int run_at, lock_at, td_on, td_off, bias_on, steps, longest, bad_preset, moves, settle;
    start(per, dty, tau, 1.0);
    ticks(RunCycles + 70);
    run_at  = first_high(tr_run, 1, cycle);
    lock_at = first_high(tr_lock, 1, cycle);
    bias_on = first_high(tr_bias, 1, cycle);
    td_on   = first_high(tr_td_en, 1, cycle);
    td_off  = -1;
    for (int c = td_on; c > 0 && c < TraceDepth; c++) begin
      if (!tr_td_en[c]) begin
        td_off = c;
        break;
      end
    end
    check(run_at == RunCycles && tr_refs[run_at] == BandChoiceCycles, {name, " run timing"},
          $sformatf("run rose %0d clk8 cycles and %0d reference cycles after enable (expected %0d and %0d)",
                    run_at, run_at > 0 ? tr_refs[run_at] : -1, RunCycles, BandChoiceCycles));
    if (band_choice_cycles < 0 && run_at > 0) band_choice_cycles = tr_refs[run_at];
    check(bias_on > 0 && td_on > bias_on && td_off > td_on && td_off < run_at,
          {name, " order"},
          $sformatf("bias on at %0d, td on at %0d, td off at %0d, run at %0d", bias_on, td_on, td_off, run_at));
    settle = 0;
    for (int c = 1; c < run_at; c++) begin
      if (tr_preset[c] && tr_bias[c]) settle = settle + 1;
    end
    check(run_at > 0 && tr_preset[run_at - 1] && !tr_preset[run_at] && settle == PresetCycles,
          {name, " preset release"},
          $sformatf("preset falls on the edge where run rises, after %0d cycles with bias on (expected %0d)",
                    settle, PresetCycles));
    check(run_at > 0 && tr_band[run_at] == want_band, {name, " band"},
          $sformatf("band %0d chosen (expected %0d)", run_at > 0 ? tr_band[run_at] : -1, want_band));
    count_steps(run_at, cycle, steps, longest, bad_preset, moves);
    check(lock_at > run_at && steps == 0 && band == want_band && lock, {name, " lock"},
          $sformatf("lock %0d cycles after enable, %0d band steps, tap 8 error %0.1f ps",
                    lock_at, steps, (delay_ns - period) * 1000.0));
  endtask

  // start on a detector word that rises at q4 and falls at q<count>, and check the band at run
  task automatic threshold_case(int count, int want);
    int run_at;
    start(2.2222, 0.5, 0.09, 1.0);
    word_count = count;
    ticks(RunCycles + 1);
    run_at = first_high(tr_run, 1, cycle);
    check(run_at == RunCycles && tr_band[run_at] == want, $sformatf("count %0d", count),
          $sformatf("band %0d at cycle %0d (expected %0d)", run_at > 0 ? tr_band[run_at] : -1,
                    run_at, want));
  endtask

  // present one directed sample on the detector pins and let clk8 take it

  task automatic present(logic h, logic l, logic e, logic t, logic m);
    @(negedge clk8);
    {d_hi, d_lo, d_early, d_late, d_harm} = {h, l, e, t, m};
    tick();
  endtask

  task automatic present_good(int n);
    repeat (n) present(0, 0, 0, 0, 0);
  endtask

  // wait until the line runs again after a step, counting the cycles with run low and those
  // among them without preset
  task automatic wait_run(input int limit, output int low, output int no_preset);
    low       = 0;
    no_preset = 0;
    for (int i = 0; i < limit && !run; i++) begin
      low = low + 1;
      if (!preset) no_preset = no_preset + 1;
      tick();
    end
  endtask

  // register port: drive between edges, let one clk8 edge take it
  localparam logic [3:0] AddrCtrl      = 4'h0;
  localparam logic [3:0] AddrStatus    = 4'h1;
  localparam logic [3:0] AddrState     = 4'h2;
  localparam logic [3:0] AddrCount     = 4'h3;
  localparam logic [3:0] AddrBand      = 4'h4;
  localparam logic [3:0] AddrTrim0     = 4'h5;
  localparam logic [3:0] AddrThreshSel = 4'h9;
  localparam logic [3:0] AddrThresh    = 4'hA;
  localparam logic [3:0] AddrLockWin   = 4'hB;

  task automatic reg_write(logic [3:0] address, logic [7:0] data);
    @(negedge clk8);
    {addr, wdata, we} = {address, data, 1'b1};
    tick();
    we = 1'b0;
  endtask

  task automatic reg_read(input logic [3:0] address, output logic [7:0] data);
    @(negedge clk8);
    {addr, we} = {address, 1'b0};
    tick();
    data = rdata;
  endtask

  task automatic reg_expect(logic [3:0] address, logic [7:0] want, string name);
    logic [7:0] data;
    reg_read(address, data);
    check(data === want, name, $sformatf("address %0h reads %02h (expected %02h)", address, data, want));
  endtask

  // a write that must be ignored and flagged, then the flag cleared
  task automatic bad_write(logic [3:0] address, logic [7:0] data, logic [7:0] keep, string name);
    logic [7:0] flags, after;
    reg_write(address, data);
    reg_read(AddrStatus, flags);
    reg_read(address, after);
    reg_write(AddrStatus, 8'h80);
    check(flags[7] && !$isunknown(after) && (address > 4'hb || after == keep), name,
          $sformatf("STATUS %02h, address %0h reads %02h (kept %02h)", flags, address, after, keep));
  endtask

  // Lock at 600 MHz, set the skews and the comparator offset, write TRIM1, turn auto-trim on and
  // let it run. The otrim found and, where want_end is clear, the final codes are checked, and the
  // sel and chop windows are timed.
  task automatic trim_case(string name, real per, real tau, real skew1, real skew2, real skew3,
                           real offset, logic [7:0] trim1_start, logic [5:0] want_otrim, int cycles,
                           int want1, int want2, int want3, bit want_end);
    int sel_run, chop_run, sel_shortest, sel_longest, chop_shortest, chop_longest, windows;
    logic [1:0] sel_last;
    logic       chop_last;
    logic [7:0] status;
    start(per, 0.5, tau, 1.0);
    skew      = '{0.0, skew1, skew2, skew3};
    offset_ps = offset;
    ticks(RunCycles + 40);
    reg_write(AddrTrim0 + 4'd1, trim1_start);
    reg_write(AddrCtrl, 8'h03);
    sel_run       = 0;
    chop_run      = 0;
    sel_shortest  = 1000;
    sel_longest   = 0;
    chop_shortest = 1000;
    chop_longest  = 0;
    windows       = 0;
    sel_last      = sel;
    chop_last     = chop;
    repeat (cycles) begin
      tick();
      if (sel != sel_last && sel_last != 2'd0 && sel != 2'd0) begin
        windows = windows + 1;
        if (sel_run < sel_shortest) sel_shortest = sel_run;
        if (sel_run > sel_longest) sel_longest = sel_run;
      end
      if (!chop && chop_last) begin
        if (chop_run < chop_shortest) chop_shortest = chop_run;
        if (chop_run > chop_longest) chop_longest = chop_run;
      end
      sel_run   = sel == sel_last ? sel_run + 1 : 1;
      chop_run  = chop ? (chop_last ? chop_run + 1 : 1) : 0;
      sel_last  = sel;
      chop_last = chop;
    end
    reg_read(AddrStatus, status);
    check(lock && otrim == want_otrim, {name, " calibration"},
          $sformatf("otrim %0d (expected %0d), lock %0b", otrim, want_otrim, lock));
    check(status[6] == want_end, {name, " end of range flag"},
          $sformatf("STATUS %02h, trim at end of range %0b (expected %0b)", status, status[6], want_end));
    if (!want_end) begin
      check(trim1 == want1 && trim2 == want2 && trim3 == want3, {name, " codes"},
            $sformatf("trim1..3 %0d %0d %0d (expected %0d %0d %0d), phase errors %0.1f %0.1f %0.1f ps",
                      trim1, trim2, trim3, want1, want2, want3, phase_error(1), phase_error(2),
                      phase_error(3)));
      check(windows > 3 && sel_shortest == 213 && sel_longest == 213 && chop_shortest == 46
            && chop_longest == 46, {name, " windows"},
            $sformatf("%0d phase windows of %0d to %0d cycles (expected 213), chop high %0d to %0d (expected 46)",
                      windows, sel_shortest, sel_longest, chop_shortest, chop_longest));
    end else if (want_otrim != 6'd63) begin
      check(trim1 == want1 && windows > 3, {name, " code"},
            $sformatf("trim1 %0d (expected %0d) after %0d phase windows", trim1, want1, windows));
    end
    reg_write(AddrCtrl, 8'h01);
  endtask

  // codes of phases 1 to 3 through a walk: how often each changed, and on which edge last
  int walk_changes [4];
  int walk_last [4];
  int walk_cal_edges;

  function automatic logic [5:0] trim_code(int k);
    return k == 0 ? trim0 : k == 1 ? trim1 : k == 2 ? trim2 : trim3;
  endfunction

  task automatic walk_clear();
    walk_changes   = '{0, 0, 0, 0};
    walk_last      = '{0, 0, 0, 0};
    walk_cal_edges = 0;
  endtask

  task automatic walk(int cycles);
    logic [5:0] previous [4];
    repeat (cycles) begin
      for (int k = 1; k < 4; k++) previous[k] = trim_code(k);
      tick();
      if (cal) walk_cal_edges = walk_cal_edges + 1;
      for (int k = 1; k < 4; k++) begin
        if (trim_code(k) != previous[k]) begin
          walk_changes[k] = walk_changes[k] + 1;
          walk_last[k]    = cycle;
        end
      end
    end
  endtask

  // edges since the last code change of any phase
  function automatic int walk_quiet();
    int last;
    last = walk_last[1] > walk_last[2] ? walk_last[1] : walk_last[2];
    last = walk_last[3] > last ? walk_last[3] : last;
    return cycle - last;
  endfunction

  // Lock at the given reference, set the skews and the comparator offset, and start auto-trim.
  // Every phase is visited once in 639 clk8 cycles.
  localparam int RoundCycles = 3 * 213;

  task automatic walk_start(real per, real tau, real skew1, real skew2, real skew3, real offset);
    start(per, 0.5, tau, 1.0);
    skew      = '{0.0, skew1, skew2, skew3};
    offset_ps = offset;
    ticks(RunCycles + 60);
    reg_write(AddrCtrl, 8'h03);
    walk_clear();
  endtask

  // The walk must end on the given codes, with no phase's code moving for the last quiet_rounds
  // visits of each phase.
  task automatic walk_expect(string name, int want1, int want2, int want3, int quiet_rounds);
    check(lock && trim1 == want1 && trim2 == want2 && trim3 == want3, {name, " codes"},
          $sformatf("trim1..3 %0d %0d %0d (expected %0d %0d %0d) after %0d %0d %0d changes, phase errors %0.1f %0.1f %0.1f ps, lock %0b",
                    trim1, trim2, trim3, want1, want2, want3, walk_changes[1], walk_changes[2],
                    walk_changes[3], phase_error(1), phase_error(2), phase_error(3), lock));
    check(walk_quiet() >= quiet_rounds * RoundCycles, {name, " holds"},
          $sformatf("no code moved for the last %0d clk8 cycles (at least %0d), last changes on edges %0d %0d %0d",
                    walk_quiet(), quiet_rounds * RoundCycles, walk_last[1], walk_last[2], walk_last[3]));
  endtask

  // phase 1 at one of two codes after a skew step, the others within a code of 32, and quiet
  task automatic pair_expect(string name, int code_a, int code_b, bit listed);
    bit    ok;
    string detail;
    ok = (trim1 == code_a || trim1 == code_b) && trim2 >= 6'd31 && trim2 <= 6'd33 && trim3 >= 6'd31
         && trim3 <= 6'd33 && walk_quiet() >= 4 * RoundCycles;
    detail = $sformatf("trim1..3 %0d %0d %0d after %0d %0d %0d changes, quiet for the last %0d clk8 cycles",
                       trim1, trim2, trim3, walk_changes[1], walk_changes[2], walk_changes[3], walk_quiet());
    report(ok, listed, name, detail);
  endtask

  // pick exactly count chop decisions out of the first FlipSpan with a seeded draw
  task automatic draw_flips(int seed, int count);
    int state, index, picked;
    state     = seed;
    flip_mask = '0;
    picked    = 0;
    while (picked < count) begin
      index = {$random(state)} % FlipSpan;
      if (!flip_mask[index]) begin
        flip_mask[index] = 1'b1;
        picked = picked + 1;
      end
    end
    chop_decisions = 0;
    flips_done     = 0;
  endtask

  // Upset the band register to start_band between the band choice and run, as a particle strike
  // could. The first flag must re-pick the count's band, and the loop lock there within the lock
  // budget of 500 reference cycles from enable.
  localparam int LockBudget = 500;

  task automatic upset_case(string name, real per, real tau, int start_band, int want_band);
    int run_at, lock_at, steps, longest, bad_preset, moves;
    start(per, 0.5, tau, 1.0);
    ticks(RunCycles - 1);
    @(negedge clk8);
    dut.u_seq.band_q = 3'(start_band);
    ticks(LockBudget / 8 + 10);
    run_at  = first_high(tr_run, 1, cycle);
    lock_at = first_high(tr_lock, 1, cycle);
    count_steps(run_at, cycle, steps, longest, bad_preset, moves);
    check(run_at == RunCycles && tr_band[run_at] == start_band, {name, " start"},
          $sformatf("run at cycle %0d in band %0d (expected %0d in band %0d)", run_at,
                    run_at > 0 ? tr_band[run_at] : -1, RunCycles, start_band));
    check(band == want_band && steps == 1 && longest == PresetCycles && bad_preset == 0 && !rail
          && !band_gap, {name, " re-pick"},
          $sformatf("band %0d to %0d (expected %0d) in %0d steps, longest run-low %0d, rail %0b, band_gap %0b",
                    start_band, band, want_band, steps, longest, rail, band_gap));
    check(lock && lock_at > 0 && tr_refs[lock_at] <= LockBudget, {name, " lock within budget"},
          $sformatf("lock on clk8 edge %0d, %0d reference cycles after enable (at most %0d), tap 8 error %0.1f ps",
                    lock_at, lock_at > 0 ? tr_refs[lock_at] : -1, LockBudget, (delay_ns - period) * 1000.0));
  endtask

  // A band forced through the register port keeps its band and runs on through every flag.
  task automatic forced_case(string name, real per, real tau, int forced_band);
    int run_at, steps, longest, bad_preset, moves, flagged;
    logic [7:0] status;
    start(per, 0.5, tau, 1.0);
    ticks(RunCycles + 2);
    reg_write(AddrBand, 8'(forced_band));
    reg_write(AddrCtrl, 8'h19);
    tick();
    flagged = 0;
    for (int i = 0; i < 40 && !run; i++) tick();
    run_at = cycle;
    repeat (60) begin
      tick();
      if (dut.hi_q || dut.lo_q || dut.harm_q) flagged = flagged + 1;
    end
    count_steps(run_at, cycle, steps, longest, bad_preset, moves);
    reg_read(AddrStatus, status);
    check(run && band == forced_band && steps == 0 && moves == 0 && flagged > 50 && !rail && !band_gap
          && !lock, {name, " holds its band"},
          $sformatf("band %0d (forced %0d), %0d flagged samples of 60, %0d steps, STATUS %02h", band,
                    forced_band, flagged, steps, status));
    reg_write(AddrCtrl, 8'h01);
  endtask

  // A start on the phase model's line: the band from the model's detector and the shipped
  // table, no band step, and lock with vctrl within 5 mV of the model's lock point.
  task automatic model_case(string name, real per, int want_count, int want_band, real want_v);
    int run_at, lock_at, steps, longest, bad_preset, moves;
    logic [7:0] count;
    model_pending = 1'b1;
    start(per, 0.5, 0.1, 1.0);
    ticks(RunCycles + 70);
    run_at  = first_high(tr_run, 1, cycle);
    lock_at = first_high(tr_lock, 1, cycle);
    count_steps(run_at, cycle, steps, longest, bad_preset, moves);
    reg_read(AddrCount, count);
    check(run_at == RunCycles && count == want_count && tr_band[run_at] == want_band, {name, " band"},
          $sformatf("count %0d, band %0d at run on edge %0d (expected %0d, band %0d, edge %0d)", count,
                    run_at > 0 ? tr_band[run_at] : -1, run_at, want_count, want_band, RunCycles));
    check(lock_at > run_at && steps == 0 && lock && band == want_band && v_ctrl > want_v - 0.005
          && v_ctrl < want_v + 0.005 && (delay_ns - period) * 1000.0 < 40.0
          && (delay_ns - period) * 1000.0 > -40.0, {name, " lock"},
          $sformatf("lock on edge %0d (%0d reference cycles), %0d band steps, vctrl %0.4f V (expected %0.4f), tap 8 error %0.1f ps",
                    lock_at, lock_at > 0 ? tr_refs[lock_at] : -1, steps, v_ctrl, want_v,
                    (delay_ns - period) * 1000.0));
  endtask

  // directed start from a clean detector word
  task automatic directed_start(real per, real tau);
    start(per, 0.5, tau, 1.0);
    direct = 1'b1;
    {d_hi, d_lo, d_early, d_late, d_harm} = 5'b10000;
    for (int i = 0; i < 40 && !run; i++) tick();
    present(0, 0, 0, 0, 0);
  endtask

  initial begin
    int run_at, steps, longest, bad_preset, moves, first_hi, step_at, low, no_preset;
    real stop_at;
    string table_path;
    logic [7:0] value;
    logic [2:0] band_before;

    $display("ctrl_tb: controller bench, %0d clk8 cycles from enable to run expected", RunCycles);

    // the shipped thresholds 16, 18, 20, 24, 28, 33 and 40, each at t - 1 and t
    $display("-- band table");
    threshold_case(15, 0);
    threshold_case(16, 1);
    threshold_case(17, 1);
    threshold_case(18, 2);
    threshold_case(19, 2);
    threshold_case(20, 3);
    threshold_case(23, 3);
    threshold_case(24, 4);
    threshold_case(27, 4);
    threshold_case(28, 5);
    threshold_case(32, 5);
    threshold_case(33, 6);
    threshold_case(39, 6);
    threshold_case(40, 7);
    threshold_case(9, 0);
    threshold_case(63, 7);

    // clean starts across the range and the reference duty
    $display("-- clean start");
    clean_case("600 MHz duty 50", 1.6667, 0.5, 0.12, 0);
    clean_case("600 MHz duty 40", 1.6667, 0.4, 0.12, 0);
    clean_case("600 MHz duty 60", 1.6667, 0.6, 0.12, 0);
    clean_case("450 MHz duty 50", 2.2222, 0.5, 0.09, 4);
    clean_case("300 MHz duty 50", 3.3333, 0.5, 0.094, 6);
    clean_case("300 MHz fast cells", 3.3333, 0.5, 0.07, 7);
    $display("band_choice_cycles = %0d", band_choice_cycles);

    // supply glitches on the detector samples
    $display("-- vote");
    start(2.2222, 0.5, 0.09, 1.0);
    glitch_mask = 32'b1 << 3;
    ticks(RunCycles + 2);
    run_at = first_high(tr_run, 1, cycle);
    check(run_at == RunCycles && tr_band[run_at] == 4, "glitch on sample 3",
          $sformatf("band %0d at cycle %0d, as without the glitch", band, run_at));

    start(2.2222, 0.5, 0.09, 1.0);
    glitch_mask = (32'b1 << 2) | (32'b1 << 4);
    ticks(RunCycles + 2);
    run_at = first_high(tr_run, 1, cycle);
    check(run_at == RunCycles && tr_band[run_at] == 4, "glitch on samples 2 and 4",
          $sformatf("band %0d at cycle %0d", band, run_at));

    start(2.2222, 0.5, 0.09, 1.0);
    no_edge_mask = 32'b1 << 1;
    ticks(RunCycles + 2);
    run_at = first_high(tr_run, 1, cycle);
    check(run_at == RunCycles && tr_band[run_at] == 4 && !no_transition, "lost edge on sample 1",
          $sformatf("band %0d at cycle %0d", band, run_at));

    start(2.2222, 0.5, 0.09, 1.0);
    glitch_mask = (32'b1 << 1) | (32'b1 << 2);
    ticks(RunCycles + 2);
    run_at = first_high(tr_run, 1, cycle);
    check(run_at == RunCycles && tr_band[run_at] == 4, "glitch on samples 1 and 2",
          $sformatf("band %0d at cycle %0d", band, run_at));

    // two glitched, one empty and two clean samples give no majority, so the vote waits
    start(2.2222, 0.5, 0.09, 1.0);
    glitch_mask  = (32'b1 << 1) | (32'b1 << 2);
    no_edge_mask = 32'b1 << 3;
    ticks(RunCycles + 3);
    run_at = first_high(tr_run, 1, cycle);
    check(run_at == RunCycles + 1 && tr_band[run_at] == 4, "split window waits one sample",
          $sformatf("band %0d at cycle %0d", band, run_at));

    // the same glitch on three samples must win, which shows that the injection bites
    start(2.2222, 0.5, 0.09, 1.0);
    glitch_mask = (32'b1 << 1) | (32'b1 << 2) | (32'b1 << 3);
    ticks(RunCycles + 2);
    run_at = first_high(tr_run, 1, cycle);
    check(run_at > 0 && tr_band[run_at] != 4, "glitch on samples 1 to 3 (control)",
          $sformatf("band %0d taken from the glitched code", band));

    // One detector flop that is always wrong, with the edge rising at q14 and falling at q28
    // (count 28, band 5). Without the neighbour vote q15 low gives count 15 and q10 high gives 11.
    $display("-- one wrong detector flop");
    start(2.75, 0.5, 0.1, 1.0);
    ticks(RunCycles + 2);
    run_at = first_high(tr_run, 1, cycle);
    check(run_at == RunCycles && tr_band[run_at] == 5, "clean word rise 14 fall 28",
          $sformatf("band %0d at cycle %0d (expected 5 at %0d)", tr_band[run_at], run_at, RunCycles));

    start(2.75, 0.5, 0.1, 1.0);
    stuck_low = 64'b1 << 15;
    ticks(RunCycles + 2);
    run_at = first_high(tr_run, 1, cycle);
    check(run_at == RunCycles && tr_band[run_at] == 5, "q15 stuck low",
          $sformatf("band %0d at cycle %0d (expected 5 at %0d)", tr_band[run_at], run_at, RunCycles));
    reg_read(AddrCount, value);
    check(value == 8'd28, "q15 stuck low count", $sformatf("COUNT %0d (expected 28)", value));

    start(2.75, 0.5, 0.1, 1.0);
    stuck_high = 64'b1 << 10;
    ticks(RunCycles + 2);
    run_at = first_high(tr_run, 1, cycle);
    check(run_at == RunCycles && tr_band[run_at] == 5, "q10 stuck high",
          $sformatf("band %0d at cycle %0d (expected 5 at %0d)", tr_band[run_at], run_at, RunCycles));
    reg_read(AddrCount, value);
    check(value == 8'd28, "q10 stuck high count", $sformatf("COUNT %0d (expected 28)", value));

    // two neighbours wrong together are beyond the vote, which shows that the injection bites
    start(2.75, 0.5, 0.1, 1.0);
    stuck_low = 64'b11 << 20;
    ticks(RunCycles + 2);
    run_at = first_high(tr_run, 1, cycle);
    check(run_at == RunCycles && tr_band[run_at] == 3, "q20 and q21 stuck low (control)",
          $sformatf("band %0d from count 20 (expected 3)", tr_band[run_at]));

    // no transition in the detector line must hold measure with the flag up
    $display("-- no transition");
    start(3.3333, 0.5, 0.03, 1.0);
    ticks(40);
    check(first_high(tr_run, 1, cycle) < 0 && td_en && preset && no_transition && band == 0,
          "no transition holds measure",
          $sformatf("run never rose, td_en %0b, preset %0b, flag %0b, band %0d", td_en, preset,
                    no_transition, band));
    reg_expect(AddrStatus, 8'h20, "STATUS no transition");
    reg_expect(AddrState, 8'd2, "STATE measure");
    tau_td = 0.094;
    ticks(12);
    check(run && band == 6 && no_transition, "no transition recovers",
          $sformatf("band %0d, run %0b, flag %0b (sticky) once the edge returns", band, run, no_transition));
    reg_write(AddrStatus, 8'h20);
    check(!no_transition, "no transition flag cleared by writing one", $sformatf("flag %0b", no_transition));

    // closed-loop band steps
    $display("-- band steps with the loop closed");
    start(3.03, 0.5, 0.1, 1.6);
    ticks(RunCycles + 80);
    run_at   = first_high(tr_run, 1, cycle);
    first_hi = first_high(tr_hi, run_at, cycle);
    count_steps(run_at, cycle, steps, longest, bad_preset, moves);
    check(tr_band[run_at] == 5 && band == 4 && steps == 1 && first_hi > 0 && lock,
          "hi steps band down", $sformatf("band 5 to %0d after hi at cycle %0d, %0d steps, lock %0b",
                                          band, first_hi, steps, lock));
    check(longest == PresetCycles && bad_preset == 0 && moves == 0, "step holds run low and preset",
          $sformatf("longest run-low %0d cycles, %0d low cycles without preset, %0d band moves while running",
                    longest, bad_preset, moves));

    start(3.03, 0.5, 0.1, 0.65);
    ticks(RunCycles + 120);
    run_at = first_high(tr_run, 1, cycle);
    count_steps(run_at, cycle, steps, longest, bad_preset, moves);
    check(tr_band[run_at] == 5 && band == 7 && steps == 2 && lock, "lo steps band up",
          $sformatf("band 5 to %0d in %0d steps, lock %0b, tap 8 error %0.1f ps", band, steps, lock,
                    (delay_ns - period) * 1000.0));
    check(longest == PresetCycles && bad_preset == 0 && moves == 0, "lo steps hold run low and preset",
          $sformatf("longest run-low %0d cycles, %0d low cycles without preset, %0d band moves while running",
                    longest, bad_preset, moves));

    // A start that pairs tap 8 with the second reference edge locks at two periods. Count 19
    // picks band 2, whose window at this line scale starts above the period and holds twice it.
    start(1.88, 0.5, 0.1, 1.6);
    first_pairing_two = 1'b1;
    ticks(RunCycles + 80);
    run_at   = first_high(tr_run, 1, cycle);
    count_steps(run_at, cycle, steps, longest, bad_preset, moves);
    step_at  = -1;
    for (int c = run_at; c < cycle; c++) begin
      if (!tr_run[c]) begin
        step_at = c;
        break;
      end
    end
    first_hi = first_high(tr_hi, run_at, cycle);
    check(tr_band[run_at] == 2 && band == 1 && steps == 1 && (first_hi < 0 || first_hi > step_at),
          "harmonic start steps band down",
          $sformatf("band 2 to %0d at cycle %0d with hi first seen at %0d", band, step_at, first_hi));
    check(lock && (delay_ns - period) < window_ns && (delay_ns - period) > -window_ns,
          "harmonic start locks at one period",
          $sformatf("tap 8 at %0.3f ns for a %0.3f ns period", delay_ns, period));
    reg_expect(AddrStatus, 8'h11, "STATUS locked, harmonic seen");

    // Narrowed windows leave 2.373 to 2.494 ns between bands 3 and 4. Count 25 picks band 4, hi
    // steps to 3, lo steps back to 4, and the next hi would be the second reversal.
    start(2.43, 0.5, 0.1, 1.0);
    fast_scale = 1.45;
    slow_scale = 0.8;
    ticks(RunCycles + 150);
    run_at = first_high(tr_run, 1, cycle);
    count_steps(run_at, cycle, steps, longest, bad_preset, moves);
    check(tr_band[run_at] == 4 && band == 4 && steps == 2 && band_gap && !rail && run
          && first_high(tr_lock, 1, cycle) < 0, "period between bands 3 and 4 stops stepping",
          $sformatf("band 4 to %0d, %0d steps, band_gap %0b, rail %0b, run %0b, never locked", band,
                    steps, band_gap, rail, run));
    reg_expect(AddrStatus, 8'h08, "STATUS band gap");
    reg_expect(AddrState, 8'd7, "STATE stopped");
    reg_write(AddrCtrl, 8'h11);
    tick();
    reg_expect(AddrState, 8'd2, "restart leaves the stop for measure");

    // bands left by an upset, far from the count's band on both sides
    $display("-- start bands off the count");
    upset_case("600 MHz from band 7", 1.6667, 0.12, 7, 0);
    upset_case("600 MHz from band 3", 1.6667, 0.12, 3, 0);
    upset_case("300 MHz from band 1", 3.3333, 0.094, 1, 6);
    forced_case("forced band 7 at 600 MHz", 1.6667, 0.12, 7);
    forced_case("forced band 3 at 600 MHz", 1.6667, 0.12, 3);

    // one harm sample is ignored
    start(2.2222, 0.5, 0.09, 1.0);
    ticks(RunCycles + 3);
    @(negedge clk8);
    harm_force = 1'b1;
    tick();
    harm_force = 1'b0;
    ticks(40);
    count_steps(RunCycles, cycle, steps, longest, bad_preset, moves);
    check(steps == 0 && band == 4 && lock, "single harm sample ignored",
          $sformatf("%0d steps, band %0d, lock %0b", steps, band, lock));

    // rails, with no band left in the wanted direction
    $display("-- rails");
    start(3.3333, 0.5, 0.062, 0.5);
    ticks(RunCycles + 80);
    run_at = first_high(tr_run, 1, cycle);
    count_steps(run_at, cycle, steps, longest, bad_preset, moves);
    check(band == 7 && rail && !band_gap && steps == 0 && run && first_high(tr_lock, 1, cycle) < 0,
          "band 7 wanting slower stays",
          $sformatf("band %0d, rail %0b, %0d steps, never locked", band, rail, steps));
    reg_expect(AddrStatus, 8'h04, "STATUS rail");

    start(1.6667, 0.5, 0.12, 2.0);
    ticks(RunCycles + 80);
    run_at = first_high(tr_run, 1, cycle);
    count_steps(run_at, cycle, steps, longest, bad_preset, moves);
    check(band == 0 && rail && !band_gap && steps == 0 && run && first_high(tr_lock, 1, cycle) < 0,
          "band 0 wanting faster stays",
          $sformatf("band %0d, rail %0b, %0d steps, never locked", band, rail, steps));

    // directed samples on the lock detector and rail pins
    $display("-- directed samples");
    start(2.2222, 0.5, 0.09, 1.0);
    direct = 1'b1;
    {d_hi, d_lo, d_early, d_late, d_harm} = 5'b10000;
    for (int i = 0; i < 40 && !run; i++) tick();
    check(run && band == 4, "directed start", $sformatf("run with band %0d", band));

    // the sample taken as run rose saw the stopped line, so its hi must not step
    present(0, 0, 1, 0, 0);
    tick();
    check(run && band == 4, "sample from before run skipped", $sformatf("band %0d, run %0b", band, run));

    present(0, 0, 0, 0, 1);
    present_good(2);
    check(run && band == 4, "harm once does not step", $sformatf("band %0d, run %0b", band, run));

    present(0, 1, 0, 0, 1);
    present_good(2);
    check(run && band == 4, "harm wins over lo", $sformatf("band %0d, run %0b", band, run));

    present(0, 0, 0, 0, 1);
    present(0, 0, 0, 0, 1);
    tick();
    check(!run && preset && band == 3, "harm twice steps down",
          $sformatf("band %0d, run %0b, preset %0b", band, run, preset));
    d_harm = 1'b0;
    wait_run(40, low, no_preset);
    check(run && !preset && band == 3 && low == PresetCycles && no_preset == 0,
          "preset holds twelve cycles after a step",
          $sformatf("run low for %0d cycles (expected %0d), %0d of them without preset", low,
                    PresetCycles, no_preset));

    present(1, 0, 0, 0, 0);
    d_hi = 1'b0;
    tick();
    check(!run && band == 2, "hi steps down", $sformatf("band %0d", band));
    wait_run(40, low, no_preset);

    // band 3 was left going down, so going back up is the one reversal allowed
    present(0, 1, 0, 0, 0);
    d_lo = 1'b0;
    tick();
    check(!run && band == 3, "lo steps back up", $sformatf("band %0d", band));
    wait_run(40, low, no_preset);

    present(0, 1, 0, 0, 0);
    d_lo = 1'b0;
    tick();
    check(!run && band == 4, "lo steps up again", $sformatf("band %0d", band));
    wait_run(40, low, no_preset);
    check(!rail && !band_gap, "no rail or band gap flag yet", $sformatf("rail %0b, band_gap %0b", rail, band_gap));

    // lock needs sixteen in-window samples in a row
    present_good(15);
    present(0, 0, 0, 1, 0);
    tick();
    check(!lock, "fifteen good samples do not lock", $sformatf("lock %0b", lock));
    present_good(15);
    tick();
    check(!lock, "late sample restarts the count", $sformatf("lock %0b after 15 more", lock));
    tick();
    check(lock && run && band == 4, "lock after sixteen", $sformatf("lock %0b, band %0d", lock, band));

    // loss of lock needs four bad samples in a row
    present(0, 0, 0, 1, 0);
    present(1, 0, 0, 0, 0);
    present(0, 0, 0, 0, 1);
    present_good(1);
    tick();
    check(lock && band == 4, "three bad samples keep lock", $sformatf("lock %0b", lock));
    present(0, 0, 0, 0, 1);
    present_good(2);
    check(lock && run, "harm once in lock ignored", $sformatf("lock %0b", lock));
    present(0, 1, 0, 0, 0);
    present(0, 0, 0, 0, 1);
    present(0, 0, 1, 0, 0);
    present(0, 0, 0, 1, 0);
    tick();
    check(!lock && lost && !run && preset && td_en && band == 4, "four bad samples restart measure",
          $sformatf("lock %0b, lost %0b, run %0b, preset %0b, td_en %0b", lock, lost, run, preset, td_en));
    present_good(1);
    wait_run(40, low, no_preset);
    // the inputs are registered, so the loss took effect on the tick before present_good
    check(run && band == 4 && low + 1 == PresetCycles && no_preset == 0, "measure again after loss",
          $sformatf("band %0d, run low for %0d cycles with preset (expected %0d)", band, low + 1,
                    PresetCycles));
    present_good(18);
    check(lock, "lock again", $sformatf("lock %0b", lock));
    present(1, 0, 0, 0, 0);
    ticks(4);
    check(!lock && !run && band == 4, "hi for four samples in lock restarts measure",
          $sformatf("lock %0b, run %0b, band %0d", lock, run, band));

    // the restart forgets the steps: down, back up, then down again is the second reversal
    for (int i = 0; i < 40 && !run; i++) tick();
    present_good(1);
    present(1, 0, 0, 0, 0);
    d_hi = 1'b0;
    tick();
    check(!run && band == 3 && !band_gap, "hi steps down after the restart", $sformatf("band %0d", band));
    wait_run(40, low, no_preset);
    present(0, 1, 0, 0, 0);
    d_lo = 1'b0;
    tick();
    check(!run && band == 4 && !band_gap, "lo steps back up once", $sformatf("band %0d", band));
    wait_run(40, low, no_preset);
    present(1, 0, 0, 0, 0);
    d_hi = 1'b0;
    tick();
    check(run && !preset && band == 4 && band_gap && !rail && !lock, "second reversal stops stepping",
          $sformatf("band %0d, run %0b, band_gap %0b, rail %0b, lock %0b", band, run, band_gap, rail, lock));
    present_good(20);
    present(0, 1, 0, 0, 0);
    present(0, 1, 0, 0, 0);
    tick();
    check(run && band == 4 && !lock, "no lock or step once stopped",
          $sformatf("band %0d, run %0b, lock %0b after 20 good and 2 lo samples", band, run, lock));

    // band 0 with hi flags the rail and stops
    directed_start(1.6667, 0.12);
    check(run && band == 0, "directed start in band 0", $sformatf("band %0d", band));
    present(1, 0, 0, 0, 0);
    present(1, 0, 0, 0, 0);
    present_good(20);
    check(run && band == 0 && rail && !band_gap && !lock, "hi at band 0 flags rail and stops",
          $sformatf("band %0d, rail %0b, band_gap %0b, lock %0b", band, rail, band_gap, lock));

    // band 7 with lo flags the rail and stops
    directed_start(3.3333, 0.062);
    check(run && band == 7, "directed start in band 7", $sformatf("band %0d", band));
    present(0, 1, 0, 0, 0);
    present(0, 1, 0, 0, 0);
    present_good(20);
    check(run && band == 7 && rail && !band_gap && !lock, "lo at band 7 flags rail and stops",
          $sformatf("band %0d, rail %0b, band_gap %0b, lock %0b", band, rail, band_gap, lock));

    // register port: reset values, every register written and read back
    $display("-- register port");
    start(2.2222, 0.5, 0.09, 1.0);
    ticks(RunCycles + 40);
    check(lock && band == 4, "locked for the register checks", $sformatf("lock %0b, band %0d", lock, band));
    reg_expect(AddrCtrl, 8'h01, "CTRL reset value");
    reg_expect(AddrStatus, 8'h01, "STATUS locked, no flags");
    reg_expect(AddrState, 8'd6, "STATE track");
    reg_expect(AddrCount, 8'd25, "COUNT 25 at 450 MHz");
    reg_expect(AddrBand, 8'd4, "BAND 4");
    for (int i = 0; i < 4; i++) reg_expect(AddrTrim0 + 4'(i), 8'd32, $sformatf("TRIM%0d reset value", i));
    reg_expect(AddrThreshSel, 8'd1, "THRESH_SEL reset value");
    reg_expect(AddrLockWin, 8'h90, "LOCKWIN 16 to lock, 4 to lose");
    foreach (shipped[b]) begin
      reg_write(AddrThreshSel, 8'(b + 1));
      reg_expect(AddrThresh, 8'(shipped[b]), $sformatf("threshold of band %0d", b + 1));
    end

    // write and read back
    reg_write(AddrThreshSel, 8'd3);
    reg_write(AddrThresh, 8'd21);
    reg_expect(AddrThresh, 8'd21, "threshold of band 3 written");
    reg_write(AddrThresh, 8'd20);
    reg_write(AddrLockWin, 8'h64);
    reg_expect(AddrLockWin, 8'h64, "LOCKWIN written");
    reg_write(AddrLockWin, 8'h90);
    reg_write(AddrBand, 8'd5);
    reg_expect(AddrBand, 8'd4, "BAND reads the band in use after a write");
    reg_write(AddrCtrl, 8'h0f);
    reg_expect(AddrCtrl, 8'h0f, "CTRL written");
    reg_write(AddrCtrl, 8'h01);
    reg_expect(AddrStatus, 8'h01, "no flag from good writes");

    // each trim code follows its register, inside a low pulse of its load
    for (int i = 0; i < 4; i++) begin
      logic [5:0] code;
      logic [5:0] seen [4];
      logic       load_seen [4];
      @(negedge clk8);
      {addr, wdata, we} = {AddrTrim0 + 4'(i), 8'd40 + 8'(i), 1'b1};
      for (int k = 0; k < 4; k++) begin
        tick();
        we = 1'b0;
        seen[k]      = i == 0 ? trim0 : i == 1 ? trim1 : i == 2 ? trim2 : trim3;
        load_seen[k] = load[i];
      end
      code = 6'd40 + 6'(i);
      check(load_seen[0] && seen[0] == 6'd32 && !load_seen[1] && seen[1] == 6'd32 && !load_seen[2]
            && seen[2] == code && load_seen[3] && seen[3] == code && load == 4'hf,
            $sformatf("TRIM%0d written", i),
            $sformatf("code %0d %0d %0d %0d, load %0b%0b%0b%0b on the four edges from the write",
                      seen[0], seen[1], seen[2], seen[3], load_seen[0], load_seen[1], load_seen[2],
                      load_seen[3]));
      reg_expect(AddrTrim0 + 4'(i), 8'd40 + 8'(i), $sformatf("TRIM%0d reads back", i));
    end

    // hold freezes the codes
    reg_write(AddrCtrl, 8'h05);
    reg_write(AddrTrim0 + 4'd1, 8'd10);
    ticks(3);
    check(trim1 == 6'd41 && load == 4'hf, "hold ignores a trim write", $sformatf("trim1 %0d", trim1));
    reg_expect(AddrTrim0 + 4'd1, 8'd41, "TRIM1 unchanged under hold");
    reg_write(AddrCtrl, 8'h01);

    // writes that must be ignored and flagged
    bad_write(4'hc, 8'h01, 8'h00, "write to unused address c");
    bad_write(4'hf, 8'h01, 8'h00, "write to unused address f");
    bad_write(AddrState, 8'h01, 8'd6, "write to STATE");
    bad_write(AddrCount, 8'h01, 8'd25, "write to COUNT");
    bad_write(AddrBand, 8'd8, 8'd4, "band code 8");
    bad_write(AddrThreshSel, 8'd0, 8'd3, "threshold of band 0");
    bad_write(AddrThresh, 8'd64, 8'd20, "threshold 64");
    bad_write(AddrTrim0, 8'd64, 8'd40, "trim code 64");
    bad_write(AddrCtrl, 8'h21, 8'h01, "CTRL bit 5");
    bad_write(AddrLockWin, 8'h80, 8'h90, "zero samples to lock");
    bad_write(AddrLockWin, 8'h10, 8'h90, "zero samples to lose");
    check(lock && band == 4, "bad writes leave the loop alone", $sformatf("lock %0b, band %0d", lock, band));

    // sticky flags are cleared by writing one, and lock is read-only
    reg_write(AddrCount, 8'h00);
    reg_write(AddrStatus, 8'h01);
    reg_expect(AddrStatus, 8'h81, "STATUS flag stays after writing zero to it");
    reg_write(AddrStatus, 8'hfe);
    reg_expect(AddrStatus, 8'h01, "STATUS flag cleared by writing one");

    // a lower threshold for band 5 moves count 25 up a band on restart
    reg_write(AddrThreshSel, 8'd5);
    reg_write(AddrThresh, 8'd25);
    reg_write(AddrCtrl, 8'h11);
    tick();
    check(!run && td_en && !lock, "restart measures again", $sformatf("run %0b, td_en %0b", run, td_en));
    wait_run(40, low, no_preset);
    check(run && band == 5, "written threshold picks band 5", $sformatf("band %0d", band));
    reg_write(AddrThresh, 8'd28);

    // a forced band skips the table and never steps
    reg_write(AddrBand, 8'd6);
    reg_write(AddrCtrl, 8'h19);
    tick();
    wait_run(40, low, no_preset);
    check(run && band == 6, "forced band 6", $sformatf("band %0d", band));
    direct = 1'b1;
    present(1, 0, 0, 0, 0);
    present(1, 0, 0, 0, 0);
    present(0, 1, 0, 0, 0);
    present_good(1);
    check(run && band == 6 && !rail && !band_gap, "forced band does not step",
          $sformatf("band %0d, run %0b", band, run));

    // four samples to lock, each seen by the sequencer one edge after the pins are taken
    reg_write(AddrLockWin, 8'h84);
    present(0, 0, 0, 1, 0);
    present_good(4);
    check(!lock, "three good samples do not lock", $sformatf("lock %0b", lock));
    tick();
    check(lock && band == 6, "four good samples lock", $sformatf("lock %0b, band %0d", lock, band));
    reg_write(AddrCtrl, 8'h01);

    // enable low turns everything off, and a new enable starts from bias
    reg_write(AddrCtrl, 8'h00);
    ticks(2);
    check(!run && !bias_en && !td_en && !lock && band == 0, "enable low turns off",
          $sformatf("run %0b, bias_en %0b, band %0d", run, bias_en, band));
    reg_expect(AddrState, 8'd0, "STATE off");
    @(negedge clk8);
    {addr, wdata, we} = {AddrCtrl, 8'h01, 1'b1};
    cycle = 0;
    tick();
    we = 1'b0;
    direct = 1'b0;
    wait_run(40, low, no_preset);
    // one edge sooner than from the pin, whose synchroniser takes two edges
    check(run && band == 4 && cycle == RunCycles - 1, "enable from the register",
          $sformatf("run on edge %0d from the write (expected %0d), band %0d", cycle, RunCycles - 1, band));

    // The reference stops while locked. lock must fall with ref_ok, before any clk8 edge, and
    // when the reference returns the sequence measures again and runs on the 13th clk8 edge:
    // ref_ok reaches the sequencer on the third, five samples fill the vote by the eighth, the
    // band is set on the ninth, and the preset raised on the first lasts until the 13th.
    $display("-- trim loop");
    trim_case("skews +5, -3, +2 ps", 1.6667, 0.12, 5.0, -3.0, 2.0, 3.0, 8'd32, 6'd37, 6000, 27, 35, 30, 1'b0);

    // an offset beyond otrim's reach leaves otrim at 63 and stops the loop
    trim_case("offset out of reach", 1.6667, 0.12, 5.0, -3.0, 2.0, 20.0, 8'd32, 6'd63, 400, 32, 32, 32, 1'b1);
    check(!cal && sel == 2'd0 && !chop, "trim loop stopped after the failed calibration",
          $sformatf("cal %0b, sel %0d, chop %0b", cal, sel, chop));

    // phase 1 written to code 1 is still 9 ps late, so it reaches code 0 and wants to go further
    trim_case("phase 1 beyond reach", 1.6667, 0.12, 40.0, 0.0, 0.0, 0.0, 8'd1, 6'd31, 1500, 0, 0, 0, 1'b1);

    // Phase 1 sits 5.5 ps late at code 32, half-way between codes 26 and 27, so it reads
    // decisive at both. It steps down to 26, back to 27 and down to 26 again, and then holds.
    $display("-- trim between two codes");
    walk_start(1.6667, 0.12, 5.5, 0.0, 0.0, 3.0);
    walk(18 * RoundCycles);
    check(otrim == 6'd37, "between codes calibration", $sformatf("otrim %0d (expected 37)", otrim));
    walk_expect("between codes", 26, 32, 32, 8);
    check(walk_changes[1] == 8, "between codes steps",
          $sformatf("phase 1 changed %0d times (expected 8: six steps down to 26, back to 27 and down again)",
                    walk_changes[1]));

    // A skew step of +3 ps asks for a decisive step away from the pair, which re-arms phase 1.
    // It walks on to hold between 23 and 24, and the others stay within a code of 32.
    skew[1] = 8.5;
    walk_clear();
    walk(14 * RoundCycles);
    pair_expect("skew step away from the pair", 23, 24, 1'b0);

    // A skew step of -3 ps asks phase 1 to go back through the pair. The hold refuses the
    // first step of it, and only a restart of the loop lets the phase follow, so this case asks
    // more than the rule of design-review R54 and is a listed miss.
    walk_start(1.6667, 0.12, 5.5, 0.0, 0.0, 3.0);
    walk(18 * RoundCycles);
    skew[1] = 2.5;
    walk_clear();
    walk(14 * RoundCycles);
    pair_expect("skew step back through the pair", 29, 30, 1'b1);

    // auto-trim off and on again restarts the loop, which must then follow the step
    reg_write(AddrCtrl, 8'h01);
    reg_write(AddrCtrl, 8'h03);
    walk_clear();
    walk(14 * RoundCycles);
    pair_expect("restart after the skew step", 29, 30, 1'b0);

    // The first case at 300 MHz, where clk8 is twice as long and every settling wait twice tau.
    walk_start(3.3333, 0.094, 5.5, 0.0, 0.0, 3.0);
    walk(18 * RoundCycles);
    walk_expect("between codes at 300 MHz", 26, 32, 32, 8);

    // The 0-90 gate reads 4 ps short ahead of the chopper. Each phase then settles where every
    // gate reads alike, 1 ps short: spacings +3, -1, -1 and -1 ps, codes 35, 34 and 33.
    $display("-- gate offset ahead of the chopper");
    start(1.6667, 0.5, 0.12, 1.0);
    gate_offset[0] = -4.0;
    offset_ps      = 3.0;
    ticks(RunCycles + 60);
    reg_write(AddrCtrl, 8'h03);
    walk_clear();
    walk(16 * RoundCycles);
    check(otrim == 6'd37, "gate offset calibration", $sformatf("otrim %0d (expected 37)", otrim));
    walk_expect("gate offset", 35, 34, 33, 6);

    // Hold and a lock loss part-way through the walk of the +5, -3, +2 ps case. Neither may move
    // a code, and the walk must restart with a calibration and end where it ends undisturbed.
    $display("-- hold and lock loss during the walk");
    walk_start(1.6667, 0.12, 5.0, -3.0, 2.0, 3.0);
    walk(2 * RoundCycles);
    begin
      logic [5:0] held [4];
      bit         moved, loaded, lock_fell;
      int         recal;
      for (int k = 1; k < 4; k++) held[k] = trim_code(k);
      check(held[1] != 6'd32 && held[1] != 6'd27, "walk under way before the hold",
            $sformatf("trim1..3 %0d %0d %0d", held[1], held[2], held[3]));
      reg_write(AddrCtrl, 8'h07);
      moved  = 1'b0;
      loaded = 1'b1;
      repeat (2 * RoundCycles) begin
        tick();
        for (int k = 1; k < 4; k++) if (trim_code(k) != held[k]) moved = 1'b1;
        if (load != 4'hf || sel != 2'd0 || chop || cal) loaded = 1'b0;
      end
      check(!moved && loaded && lock, "hold freezes the walk",
            $sformatf("trim1..3 %0d %0d %0d (held %0d %0d %0d), qed controls idle %0b, lock %0b", trim1,
                      trim2, trim3, held[1], held[2], held[3], loaded, lock));
      reg_write(AddrCtrl, 8'h03);
      walk_clear();
      walk(RoundCycles);
      check(walk_cal_edges > 0 && otrim == 6'd37, "walk restarts after the hold",
            $sformatf("cal high on %0d edges, otrim %0d", walk_cal_edges, otrim));

      // four harm samples in lock make the controller measure again
      for (int k = 1; k < 4; k++) held[k] = trim_code(k);
      harm_force = 1'b1;
      lock_fell  = 1'b0;
      moved      = 1'b0;
      for (int i = 0; i < 20 && !lock_fell; i++) begin
        tick();
        lock_fell = !lock;
      end
      harm_force = 1'b0;
      recal      = 0;
      for (int i = 0; i < 200 && !lock; i++) begin
        tick();
        for (int k = 1; k < 4; k++) if (trim_code(k) != held[k]) moved = 1'b1;
        if (cal || sel != 2'd0) recal = recal + 1;
      end
      check(lock_fell && lost && !moved && recal == 0 && lock, "lock loss during the walk",
            $sformatf("lock fell %0b, lost %0b, codes moved while unlocked %0b, qed controls active on %0d edges, lock again %0b",
                      lock_fell, lost, moved, recal, lock));
      walk_clear();
      walk(14 * RoundCycles);
      check(walk_cal_edges > 0, "calibration after the relock",
            $sformatf("cal high on %0d edges", walk_cal_edges));
      walk_expect("walk after the lock loss", 27, 35, 30, 4);
    end

    // Seeded comparator flips, 96 of the first 1024 chop decisions of the walk (about 32
    // visits), three seeds. A flip costs at most one decision of a visit, so the codes must end
    // as without flips.
    $display("-- comparator flips");
    foreach (flip_seeds[i]) begin
      walk_start(1.6667, 0.12, 5.0, -3.0, 2.0, 3.0);
      draw_flips(flip_seeds[i], 96);
      walk(14 * RoundCycles);
      check(flips_done == 96, $sformatf("seed %0d flips", flip_seeds[i]),
            $sformatf("%0d flips made of 96 drawn, %0d chop decisions", flips_done, chop_decisions));
      walk_expect($sformatf("seed %0d", flip_seeds[i]), 27, 35, 30, 4);
    end

    // the clean walk at 300 MHz
    trim_case("300 MHz skews +5, -3, +2 ps", 3.3333, 0.094, 5.0, -3.0, 2.0, 3.0, 8'd32, 6'd37, 6000, 27, 35,
              30, 1'b0);

    $display("-- reference stop");
    start(1.6667, 0.5, 0.12, 1.0);
    ticks(RunCycles + 40);
    check(lock && ref_ok && !lost, "locked before the stop", $sformatf("lock %0b, band %0d", lock, band));
    ref_stop = 1'b1;
    #20;
    check(lock && ref_ok, "lock holds while ref_ok is high", $sformatf("lock %0b, ref_ok %0b", lock, ref_ok));
    wait (!ref_ok);
    stop_at = $realtime;
    #0.5;
    check(!lock && lost && stop_at - last_clk8 > RefOkHold, "lock falls with ref_ok",
          $sformatf("lock %0b, lost %0b, %0.1f ns after the last clk8 edge", lock, lost, $realtime - last_clk8));
    #200;
    check(!lock && lost && !ref_ok, "lock stays low without clk8", $sformatf("lock %0b, lost %0b", lock, lost));
    ref_stop = 1'b0;
    cycle = 0;
    tick();
    check(!run && preset && td_en && lost && !lock, "measure on the first edge back",
          $sformatf("run %0b, preset %0b, td_en %0b, lost %0b", run, preset, td_en, lost));
    wait_run(40, low, no_preset);
    check(run && band == 0 && cycle == 13 && no_preset == 0, "run again after the stop",
          $sformatf("run on edge %0d back (expected 13), band %0d", cycle, band));
    ticks(40);
    check(lock && lost && band == 0, "lock again after the stop", $sformatf("lock %0b, band %0d", lock, band));
    reg_expect(AddrStatus, 8'h03, "STATUS locked, lost");

    // a reference step while locked: relock in the new band
    $display("-- reference step and reset");
    start(1.6667, 0.5, 0.12, 1.0);
    ticks(RunCycles + 40);
    band_before = band;
    check(lock && band == 0, "locked before the step", $sformatf("band %0d, lock %0b", band, lock));
    period = 2.857;
    ticks(90);
    check(lock && lost && band == 4, "relock after 600 to 350 MHz",
          $sformatf("band %0d to %0d, lost %0b, lock %0b", band_before, band, lost, lock));

    // an asynchronous reset acts without a clock edge
    #3;
    rst_n = 1'b0;
    #0.5;
    check(!run && preset && !td_en && !bias_en && !lock && band == 0 && !lost,
          "reset without clock", $sformatf("run %0b preset %0b bias %0b band %0d", run, preset, bias_en, band));
    enable();
    ticks(RunCycles);
    check(run && band == 4, "restart after reset", $sformatf("run at cycle %0d with band %0d", cycle, band));

    // The band and trim loops closed around the phase model's fitted line, pump, rails and
    // detector at tt. Counts, bands and lock points are the model's own for these periods.
    $display("-- phase model's line");
    if (!$value$plusargs("model_table=%s", table_path)) table_path = "";
    load_model(table_path);
    if (model_ready) begin
      model_case("model 600 MHz", 1.6667, 19, 2, 0.6207);
      model_case("model 450 MHz", 2.2222, 24, 4, 0.6447);
      model_case("model 300 MHz", 3.3333, 36, 6, 0.6574);
      model_pending = 1'b1;
      upset_case("model upset to band 7", 1.6667, 0.1, 7, 2);
      model_pending = 1'b1;
      trim_case("model line skews +5, -3, +2 ps", 1.6667, 0.1, 5.0, -3.0, 2.0, 3.0, 8'd32, 6'd37, 6000, 27,
                35, 30, 1'b0);
      check(model_line, "model line in use", $sformatf("model_line %0b at the end", model_line));
    end else begin
      check(1'b0, "model table", $sformatf("the phase model's table %s could not be read", table_path));
    end

    if (missed != 0) $display("-- %0d listed misses", missed);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "ctrl_tb: %0d checks failed", failed);
    $finish;
  end

  // stop a hung run
  initial begin
    #20000000;
    $display("%0d passed, %0d failed", passed, failed + 1);
    $fatal(1, "ctrl_tb: timed out");
  end

endmodule
