// Controller reset test
`timescale 1ns / 1ps

module reset_test;

  localparam int Seed = 20261220;

  logic        clk8 = 1'b0;
  bit          clock_on = 1'b0;
  logic        rst_n;
  logic [63:0] td_q;
  logic        hi, lo, early, late, harm, qsign, ref_ok;

  logic [2:0]  band;
  logic        run, preset, td_en, bias_en, lock, no_transition, rail, band_gap, lost, chop;
  logic [3:0]  load;
  logic        cal;
  logic [5:0]  otrim;
  logic [3:0]  addr;
  logic [7:0]  wdata;
  logic        we;
  logic [7:0]  rdata;
  logic [5:0]  trim0, trim1, trim2, trim3;
  logic [1:0]  sel;
  logic [57:0] cosim_out;

  always #6.667 if (clock_on) clk8 = ~clk8;

  flaquad_ctrl dut (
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
    .cal_o           (cal),
    .otrim_o         (otrim),
    .sel_o           (sel),
    .chop_o          (chop),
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

  // the co-simulation wrapper sees the same pins
  flaquad_ctrl_cosim wrapper (
    .td_hi_v   (td_q[63:32]),
    .td_lo_v   (td_q[31:0]),
    .in_v      ({qsign, harm, late, early, lo, hi, rst_n, clk8}),
    .aux_in_v  ({we, wdata, addr, ref_ok}),
    .trim_v    (cosim_out[57:34]),
    .out_v     (cosim_out[33:20]),
    .aux_out_v (cosim_out[19:0])
  );

  logic [116:0] outputs;
  assign outputs = {cal, otrim, load, rdata, band, run, preset, td_en, bias_en, lock, no_transition, rail, band_gap, lost, chop,
                    trim0, trim1, trim2, trim3, sel, cosim_out};

  int passed = 0;
  int failed = 0;
  int unknown_cycles = 0;
  int map_errors = 0;
  logic [57:0] direct_map;

  assign direct_map = {trim3, trim2, trim1, trim0, lost, rail, no_transition, chop, sel, lock,
                       bias_en, td_en, preset, run, band, rdata, band_gap, otrim, cal, load};
  int seed = Seed;
  int cal_seen;

  task automatic check(bit ok, string name, string detail);
    if (ok) begin
      passed = passed + 1;
      $display("PASS %s: %s", name, detail);
    end else begin
      failed = failed + 1;
      $display("FAIL %s: %s", name, detail);
    end
  endtask

  task automatic check_reset_values(string name);
    check(!$isunknown(outputs), {name, " known"}, $sformatf("outputs %b", outputs));
    check(band == 3'd0 && !run && preset && !td_en && !bias_en && !lock && !no_transition && !rail
          && !band_gap && !lost && !chop && sel == 2'd0
          && trim0 == 6'd32 && trim1 == 6'd32 && trim2 == 6'd32 && trim3 == 6'd32
          && load == 4'd0 && rdata == 8'd0 && !cal && otrim == 6'd32,
          {name, " values"}, $sformatf("band %0d run %0b preset %0b td_en %0b bias %0b lock %0b trim0 %0d",
                                       band, run, preset, td_en, bias_en, lock, trim0));
    check(cosim_out === direct_map,
          {name, " wrapper bit map"}, $sformatf("out_v %b", cosim_out));
  endtask

  // random known pins, with ref_ok high and the register port idle unless free is set
  task automatic random_pins(bit free);
    td_q  = {$random(seed), $random(seed)};
    {hi, lo, early, late, harm, qsign} = 6'($random(seed));
    ref_ok = free ? ($random(seed) & 15) != 0 : 1'b1;
    addr   = free ? 4'($random(seed)) : 4'h0;
    wdata  = free ? 8'($random(seed)) : 8'h00;
    we     = free ? ($random(seed) & 7) == 0 : 1'b0;
  endtask

  // look for an unknown output on both edges of every clk8 cycle, from the start
  int watched = 0;

  always @(clk8) begin
    #0.1;
    watched = watched + 1;
    if ($isunknown(outputs)) begin
      unknown_cycles = unknown_cycles + 1;
      $display("unknown output at %0t: %b", $time, outputs);
    end
  end

  initial begin
    $display("reset_test: reset with unknown pins, then random pins, seed %0d", Seed);

    // reset asserted with every input unknown and no clock
    rst_n = 1'b0;
    td_q  = 'x;
    {hi, lo, early, late, harm, qsign, ref_ok} = 'x;
    {addr, wdata, we} = 'x;
    #1;
    check_reset_values("reset, no clock, unknown pins");

    // clock running, pins still unknown
    clock_on = 1'b1;
    repeat (5) @(posedge clk8);
    #1;
    check_reset_values("reset, clocked, unknown pins");

    // release between edges and run on random pins, ref_ok high and the register port idle
    @(negedge clk8);
    random_pins(1'b0);
    rst_n = 1'b1;
    repeat (400) begin
      @(negedge clk8);
      random_pins(1'b0);
      @(posedge clk8);
      #0.1;
      if (cosim_out !== direct_map) map_errors = map_errors + 1;
    end
    check(map_errors == 0, "wrapper follows the controller",
          $sformatf("%0d of 400 cycles with out_v differing from the ports", map_errors));

    // then every pin random
    repeat (400) begin
      @(negedge clk8);
      random_pins(1'b1);
    end
    #0.2;
    check(unknown_cycles == 0, "random pins after release",
          $sformatf("%0d of %0d half cycles so far with an unknown output", unknown_cycles, watched));

    // reset again, because the random writes may have disabled the sequence
    @(negedge clk8);
    {ref_ok, addr, wdata, we} = {1'b1, 4'h0, 8'h00, 1'b0};
    rst_n = 1'b0;
    @(negedge clk8);
    rst_n = 1'b1;

    // detector pins held so the sequence reaches run; early and late kept high so it never locks
    td_q = 64'h0000_0000_03ff_f000;
    {hi, lo, early, late, harm} = 5'b00110;
    {ref_ok, addr, wdata, we} = {1'b1, 4'h0, 8'h00, 1'b0};
    repeat (40) @(posedge clk8);
    #0.1;
    check(run && !$isunknown(outputs), "sequence reaches run", $sformatf("run %0b band %0d", run, band));

    // lock with auto-trim on and random comparator decisions, so the trim loop runs
    {early, late} = 2'b00;
    @(negedge clk8);
    {addr, wdata, we} = {4'h0, 8'h03, 1'b1};
    @(negedge clk8);
    we = 1'b0;
    cal_seen = 0;
    repeat (600) begin
      @(negedge clk8);
      qsign = 1'($random(seed));
      if (cal) cal_seen = cal_seen + 1;
    end
    check(lock && cal_seen > 0 && !$isunknown(outputs), "trim loop runs on random decisions",
          $sformatf("lock %0b, cal high for %0d cycles, sel %0d, otrim %0d", lock, cal_seen, sel, otrim));

    // asynchronous reset between edges
    @(negedge clk8);
    #2;
    rst_n = 1'b0;
    #0.1;
    check_reset_values("reset mid-run");

    // release and hold the detector pins unknown outside measure: no unknown may leak out
    @(negedge clk8);
    rst_n = 1'b1;
    td_q  = 'x;
    repeat (5) @(posedge clk8);
    #0.1;
    check(!$isunknown(outputs), "unknown td_q before measure", $sformatf("outputs %b", outputs));
    #0.2;
    check(unknown_cycles == 0, "no unknown output at any edge",
          $sformatf("%0d of %0d half cycles with an unknown output", unknown_cycles, watched));

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "reset_test: %0d checks failed", failed);
    $finish;
  end

endmodule
