"""Known-answer tests of the phase model"""

import functools
import math
from pathlib import Path

import numpy as np
import pytest

import phase

PERIOD = 1 / 600e6
V_LOCK = 0.64
K_LINE = -2.5e-9        # dD/dvctrl, s/V
I_PUMP = 40e-6          # pump gain, C per s of error
C_NODE = 1.76e-12
K_LOOP = -K_LINE * I_PUMP / C_NODE
CASES = Path(__file__).resolve().parent / "cases"


def linear_delay(v):
    return PERIOD + K_LINE * (v - V_LOCK)


def linear_charge(e):
    return I_PUMP * e


def first_order_gap(errors, k, step):
    """Largest gap between a step response and the first-order answer e[n] = (1 - k)^(n-1) k s,
    as a share of k s."""
    expected = np.array([-step] + [k * step * (1 - k) ** (n - 1) for n in range(1, len(errors))])
    return float(np.max(np.abs(errors - expected)) / (k * step))


def test_first_order_loop_follows_its_gain():
    print(f"loop gain k = {K_LOOP:.4f} per cycle")
    errors = phase.phase_step(linear_delay, linear_charge, C_NODE, PERIOD, V_LOCK, 100e-12, 40)
    gap = first_order_gap(errors, K_LOOP, 100e-12)
    print(f"largest gap to (1 - k)^n: {gap:.4f} of the first correction")
    assert gap < 0.02
    assert errors[1] / errors[2] == pytest.approx(1 / (1 - K_LOOP), rel=1e-3)


def test_factor_two_in_gain_is_caught():
    errors = phase.phase_step(linear_delay, linear_charge, C_NODE / 2, PERIOD, V_LOCK, 100e-12, 40)
    assert first_order_gap(errors, K_LOOP, 100e-12) > 0.5
    errors = phase.phase_step(linear_delay, lambda e: 0.5 * linear_charge(e), C_NODE, PERIOD, V_LOCK,
                              100e-12, 40)
    assert first_order_gap(errors, K_LOOP, 100e-12) > 0.3


def test_swapped_pump_sign_is_refused():
    with pytest.raises(phase.PhaseError, match="speed the line up"):
        phase.phase_step(linear_delay, lambda e: -linear_charge(e), C_NODE, PERIOD, V_LOCK, 100e-12, 40)


def test_zero_error_charge_sets_the_static_error():
    offset = 3e-12
    errors = phase.phase_step(linear_delay, lambda e: I_PUMP * (e - offset), C_NODE, PERIOD,
                              V_LOCK + offset / K_LINE, 50e-12, 60)
    assert errors[-1] == pytest.approx(offset, abs=0.1e-12)
    assert errors[0] == pytest.approx(offset - 50e-12, abs=0.1e-12)


@pytest.mark.parametrize("arguments, message", [
    ((None, linear_charge, C_NODE, PERIOD, V_LOCK, 1e-12, 10), "functions"),
    ((linear_delay, linear_charge, 0.0, PERIOD, V_LOCK, 1e-12, 10), "c_f"),
    ((linear_delay, linear_charge, "1p", PERIOD, V_LOCK, 1e-12, 10), "c_f"),
    ((linear_delay, linear_charge, C_NODE, float("nan"), V_LOCK, 1e-12, 10), "period_s"),
    ((linear_delay, linear_charge, C_NODE, PERIOD, V_LOCK, 1e-12, 0), "cycles"),
    ((linear_delay, linear_charge, C_NODE, PERIOD, V_LOCK, 1e-12, 2.5), "cycles"),
    ((linear_delay, linear_charge, C_NODE, PERIOD, None, 1e-12, 10), "v_start"),
    ((lambda v: 1e9 * linear_delay(v), linear_charge, C_NODE, PERIOD, V_LOCK, 1e-12, 10), "not in lock"),
    ((linear_delay, lambda e: I_PUMP * 1e-12, C_NODE, PERIOD, V_LOCK, 1e-12, 10), "sign"),
    ((linear_delay, linear_charge, C_NODE, PERIOD, V_LOCK, PERIOD, 10), "half a period"),
])
def test_bad_input_raises(arguments, message):
    with pytest.raises(phase.PhaseError, match=message):
        phase.phase_step(*arguments)


def test_bandwidth_of_a_small_gain():
    k = 0.05
    found = phase.bandwidth_hz(k, PERIOD)
    response = abs(k / (np.exp(2j * math.pi * found * PERIOD) - (1 - k)))
    print(f"k = {k}: {found / 1e6:.3f} MHz, |H| there {response:.4f}")
    assert response == pytest.approx(1 / math.sqrt(2), rel=1e-6)
    assert found == pytest.approx(k / (2 * math.pi * PERIOD), rel=0.05)
    with pytest.raises(phase.PhaseError):
        phase.bandwidth_hz(-0.1, PERIOD)


def test_encoder_mirror_on_the_detector_patterns():
    """The patterns that the detector bench's encoder tests use, with their expected counts."""
    rows = []
    for text in (CASES / "detector_patterns.txt").read_text().splitlines():
        if text.strip() and not text.startswith("#"):
            rows.append(text.split())
    assert rows, "no detector patterns"
    for row in rows:
        bits, found, count = row[0], row[1] == "1", int(row[2])
        print(f"{bits} -> {found} {count}")
        assert phase.encode([int(b) for b in bits], 8) == (found, count if found else 0)


def test_detector_count_is_period_over_cell():
    timing = phase.DetectorTiming(head_rise_s=100e-12, cell_rise_s=100e-12, head_fall_s=100e-12,
                                  cell_fall_s=100e-12, clock_s=250e-12)
    for mhz in (300, 450, 600):
        period = 1e-6 / mhz
        found, count = timing.count(period, 8)
        expected = math.floor((period + 150e-12) / 100e-12) + 1
        print(f"{mhz} MHz: count {count}, period over cell {period / 100e-12:.1f}")
        assert found and count == expected


def test_controller_constants_come_from_the_rtl():
    ctrl = phase.Controller.from_rtl()
    assert len(ctrl.thresholds) == 7
    assert list(ctrl.thresholds) == sorted(ctrl.thresholds)
    assert ctrl.first_index == 8 and ctrl.vote_depth == 5 and ctrl.lock_samples == 16
    assert phase.band_pick(ctrl.thresholds[0] - 1, ctrl.thresholds) == 0
    assert phase.band_pick(ctrl.thresholds[0], ctrl.thresholds) == 1
    assert phase.band_pick(63, ctrl.thresholds) == 7


def test_garbled_threshold_table_raises():
    with pytest.raises(phase.PhaseError):
        phase.band_thresholds("parameter logic [41:0] BandThresholds = {6'd42, 6'd36, 6'd30}")
    with pytest.raises(phase.PhaseError):
        phase.band_thresholds("no table here")


def test_missing_rtl_raises(tmp_path):
    with pytest.raises(phase.PhaseError, match="no controller source"):
        phase.Controller.from_rtl(tmp_path)


def test_sequence_reaches_lock_at_a_known_cycle():
    """A line that sits one period long at the preset voltage in every band: run rises on clk8
    edge 15 (reference cycle 115) and lock follows the 16 in-window samples."""
    ctrl = phase.Controller.from_rtl()
    timing = phase.DetectorTiming(100e-12, 100e-12, 100e-12, 100e-12, 250e-12)
    vdd, v_pre = 1.2, 0.642
    window = (0.54, 0.744)
    run = phase.lock_from_enable(lambda v, band: PERIOD + K_LINE * (v - v_pre), lambda e, v: linear_charge(e),
                                 lambda v: C_NODE, timing, ctrl, PERIOD, v_pre, window, 30e-9, vdd, 400)
    starts = [n for n, state, _ in run.states if state == "acquire"]
    print(f"acquire from cycle {starts[0]}, lock at cycle {run.lock_cycle}, flags {run.flags}")
    assert starts[0] == 115
    assert run.lock_cycle is not None and 115 < run.lock_cycle < 125
    assert run.flags["lock"] and not run.harmonic


MIRROR_BENCH = """`timescale 1ns / 1ps
module mirror_tb;
  logic clk = 0;
  logic rst_n;
  logic [63:0] td_q;
  logic hi, lo, early, late, harm;
  logic [2:0] band;
  logic run, preset, td_en, bias_en, lock, no_transition, rail, band_gap, lost, chop, cal;
  logic [5:0] trim0, trim1, trim2, trim3, otrim;
  logic [3:0] load;
  logic [1:0] sel;
  logic [7:0] rdata;
  logic [73:0] stimulus [0:CYCLES-1];
  flaquad_ctrl dut (.clk_i(clk), .rst_ni(rst_n), .ref_ok_i(1'b1), .td_q_i(td_q), .hi_i(hi), .lo_i(lo),
    .early_i(early), .late_i(late), .harm_i(harm), .qsign_i(1'b0), .band_o(band), .run_o(run),
    .preset_o(preset), .td_en_o(td_en), .bias_en_o(bias_en), .trim0_o(trim0), .trim1_o(trim1),
    .trim2_o(trim2), .trim3_o(trim3), .load_o(load), .sel_o(sel), .chop_o(chop), .cal_o(cal),
    .otrim_o(otrim), .lock_o(lock), .no_transition_o(no_transition), .rail_o(rail),
    .band_gap_o(band_gap), .lost_o(lost), .addr_i(4'h0), .wdata_i(8'h00), .we_i(1'b0), .rdata_o(rdata));
  initial begin
    $readmemh("STIMULUS", stimulus);
    for (int i = 0; i < CYCLES; i++) begin
      {rst_n, harm, late, early, lo, hi, td_q} = stimulus[i][69:0];
      if (stimulus[i][73]) dut.u_seq.band_q = stimulus[i][72:70];
      #5 clk = 1;
      #1 $display("%0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d", i, band, run, preset, td_en, bias_en,
                  lock, rail, band_gap, lost, no_transition);
      #4 clk = 0;
    end
    $finish;
  end
endmodule
"""
MIRROR_SOURCES = ["flaquad_ctrl.sv", "flaquad_sync.sv", "flaquad_vote.sv", "flaquad_band.sv",
                  "flaquad_seq.sv", "flaquad_encoder.sv"]


def mirror_stimulus(seed, cycles, upsets):
    """Rows of (band upset or None, rst_n, harm, late, early, lo, hi, td bits q0 first): quiet
    stretches that let the sequence lock, noisy ones that step bands and lose lock, and detector
    words for several periods, with and without a transition or a stray bit. With UPSETS the band
    register is also upset now and then, and a shadow sequencer puts most upsets just after a band
    choice, where they lead to a re-pick."""
    rng = np.random.default_rng(seed)
    timing = phase.DetectorTiming(150e-12, 100e-12, 150e-12, 100e-12, 250e-12)
    shadow = phase.Sequencer(phase.Controller.from_rtl())
    rows = []
    period, noisy = PERIOD, False
    for n in range(cycles):
        if n % 40 == 0:
            period = 1 / rng.uniform(250e6, 700e6)
            noisy = rng.random() < 0.5
        bits = timing.bits(period)
        if rng.random() < 0.1:
            bits = [0] * 64
        elif rng.random() < 0.2:
            bits[int(rng.integers(64))] ^= 1
        flags = rng.random(5) < (0.15 if noisy else 0.0)
        upset = None
        if upsets and n > 10 and rng.random() < (0.5 if shadow.state == "band" else 0.01):
            upset = int(rng.integers(8))
            shadow.band = upset
        row = (upset, int(n >= 3), *map(int, flags[::-1]), bits)
        if row[1]:
            shadow.clock(bits, *map(bool, row[-2:1:-1]))
        rows.append(row)
    return rows


@pytest.mark.parametrize("seed, upsets", [(1, False), (2, False), (3, False), (5, True), (6, True), (7, True)])
def test_sequence_mirror_matches_the_rtl(tmp_path, seed, upsets):
    import subprocess
    cycles = 600
    rows = mirror_stimulus(seed, cycles, upsets)
    with open(tmp_path / "stimulus.hex", "w") as f:
        for upset, rst_n, harm, late, early, lo, hi, bits in rows:
            word = (0 if upset is None else (8 | upset) << 70) | (rst_n << 69) | (harm << 68) | (late << 67) | (early << 66) | (lo << 65) | (hi << 64)
            word |= sum(b << i for i, b in enumerate(bits))
            f.write(f"{word:018x}\n")
    bench = MIRROR_BENCH.replace("CYCLES", str(cycles)).replace("STIMULUS", str(tmp_path / "stimulus.hex"))
    (tmp_path / "mirror_tb.sv").write_text(bench)
    sources = [str(phase.RTL / name) for name in MIRROR_SOURCES]
    build = subprocess.run(["iverilog", "-g2012", "-s", "mirror_tb", "-o", str(tmp_path / "tb.vvp"),
                            str(tmp_path / "mirror_tb.sv")] + sources, capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    sim = subprocess.run(["vvp", "-n", str(tmp_path / "tb.vvp")], capture_output=True, text=True)
    lines = [text.split() for text in sim.stdout.splitlines() if text[:1].isdigit()]
    assert len(lines) == cycles, sim.stdout[-500:] + sim.stderr

    ctrl = phase.Controller.from_rtl()
    seq = phase.Sequencer(ctrl)
    visited = set()
    repicks = 0
    for (upset, rst_n, harm, late, early, lo, hi, bits), line in zip(rows, lines):
        if upset is not None:
            seq.band = upset
        armed = seq.repick_armed and seq.band != seq.pick and seq.state == "acquire"
        if rst_n:
            seq.clock(bits, bool(hi), bool(lo), bool(early), bool(late), bool(harm))
        visited.add(seq.state)
        repicks += armed and seq.state == "step"
        mine = [seq.band, seq.run, seq.preset, seq.td_en, seq.bias_en, seq.lock, seq.rail, seq.band_gap,
                seq.lost, seq.no_transition]
        assert [int(x) for x in mine] == [int(x) for x in line[1:]], f"cycle {line[0]}"
    print(f"seed {seed}: {cycles} clk8 cycles agree, states {sorted(visited)}, {repicks} re-picks")
    assert {"measure", "acquire", "step", "track"} <= visited
    assert repicks > 0 or not upsets


def test_fits_refuse_curves_of_the_wrong_slope():
    import model
    window = [(0.54, 1.7e-9), (0.57, 1.5e-9), (0.61, 1.3e-9), (0.67, 1.13e-9), (0.74, 1.04e-9)]
    fit = model.LineFit({0: window})
    assert fit(0.61, 0) == pytest.approx(1.3e-9, rel=0.01)
    assert fit(0.50, 0) > fit(0.54, 0) and fit(0.80, 0) < fit(0.74, 0)
    assert fit.lock_point(0, 1.3e-9) == pytest.approx(0.61, abs=0.005)
    assert fit.lock_point(0, 2.0e-9) is None
    with pytest.raises(model.ModelBenchError):
        model.LineFit({0: [(v, 2.5e-9 - d) for v, d in window]})

    errors = np.array([-100e-12, -5e-12, 0.0, 5e-12, 100e-12])
    charges = I_PUMP * errors - 0.03e-15
    pump = model.PumpFit({0.6: (errors, charges), 0.7: (errors, charges)})
    assert pump(200e-12, 0.65) == pytest.approx(I_PUMP * 200e-12 - 0.03e-15)
    assert phase.static_error(pump.at(0.65), PERIOD) == pytest.approx(0.03e-15 / I_PUMP, rel=1e-6)
    with pytest.raises(model.ModelBenchError):
        model.PumpFit({0.6: (errors, -charges)})


def test_fits_read_exactly_what_numpy_reads():
    import model
    rng = np.random.default_rng(7)
    for _ in range(200):
        xs = np.sort(rng.uniform(-300e-12, 300e-12, 11))
        ys = np.sort(rng.uniform(-10e-15, 10e-15, 11))
        points = np.concatenate([rng.uniform(-400e-12, 400e-12, 50), xs, [0.0]])
        for x in points:
            assert model.interpolate(float(x), list(xs), list(ys)) == float(np.interp(x, xs, ys))
    print("interpolate matches np.interp bit for bit at 12,400 points")

    errors = np.array([-100e-12, -5e-12, 0.0, 5e-12, 100e-12])
    curves = {v: (errors, (1 + v) * I_PUMP * errors - 0.03e-15 * v) for v in (0.54, 0.64, 0.74)}
    pump = model.PumpFit(curves)
    node = model.NodeFit([(0.54, 1.76e-12, 6e-5), (0.64, 1.78e-12, 5.9e-5), (0.74, 1.79e-12, 6.4e-5)])
    for v in np.linspace(0.5, 0.8, 31):
        assert node(v) == float(np.interp(v, node.v, node.c))
        for e in (-150e-12, -5e-12, -1e-12, 0.0, 3e-12, 100e-12, 150e-12):
            values = [float(np.interp(e, *curves[held])) if errors[0] < e < errors[-1] else pump._one(*curves[held], e)
                      for held in (0.54, 0.64, 0.74)]
            x0, x1, x2 = 0.54, 0.64, 0.74
            w = min(max(v, x0), x2)
            expected = (values[0] * (w - x1) * (w - x2) / ((x0 - x1) * (x0 - x2))
                        + values[1] * (w - x0) * (w - x2) / ((x1 - x0) * (x1 - x2))
                        + values[2] * (w - x0) * (w - x1) / ((x2 - x0) * (x2 - x1)))
            assert pump(e, v) == expected


def test_ripple_jitter_follows_the_loop_transfer():
    import model
    k, f_ref, gain = 0.1, 600e6, -0.8
    rows = [(0, f_ref, 0.6, k, phase.bandwidth_hz(k, 1 / f_ref))]
    (_, _, pp), = model.ripple_jitter(rows, {0: gain})

    # run the recursion e[n+1] = (1 - k) e[n] + d[n+1] - d[n] for ten ripple periods
    n = np.arange(6000)
    delay = gain / f_ref * model.RIPPLE_V * np.sin(2 * np.pi * model.RIPPLE_HZ * n / f_ref)
    errors = np.zeros_like(delay)
    for i in range(1, n.size):
        errors[i] = (1 - k) * errors[i - 1] + delay[i] - delay[i - 1]
    tail = errors[-600:]
    print(f"ripple jitter {pp * 1e12:.3f} ps from the transfer, {np.ptp(tail) * 1e12:.3f} ps from the recursion")
    assert pp == pytest.approx(np.ptp(tail), rel=0.01)


@pytest.mark.parametrize("excess", [30e-12, -30e-12, 0.5 * PERIOD])
def test_pfd_pairs_fb_n_with_ref_n_plus_1(excess):
    """The line takes edge 2 first and the pfd is enabled just after it, so the first pulse
    compares tap 8's edge 2 with reference edge 3: its error is D - T for any delay up to 2T."""
    seen = []
    loop = phase.Loop(lambda v, band: PERIOD + excess, lambda e, v: seen.append(e) or 0.0,
                      lambda v: C_NODE, PERIOD, V_LOCK)
    for n in range(8):
        loop.run_line = n >= 2
        loop.ref_rise(n * PERIOD)
    print(f"D - T = {excess * 1e12:.0f} ps: errors {[round(e * 1e12, 1) for e in seen]} ps")
    assert seen and seen[0] == pytest.approx(excess, abs=1e-15)
    assert all(e == pytest.approx(excess, abs=1e-15) for e in seen)


@pytest.mark.parametrize("periods, harm", [(1.0, False), (2.0, True)])
def test_harmonic_sample_from_taps_3_and_5(periods, harm):
    loop = phase.Loop(lambda v, band: periods * PERIOD, lambda e, v: 0.0, lambda v: C_NODE, PERIOD, V_LOCK)
    loop.run_line = True
    for n in range(6):
        loop.ref_rise(n * PERIOD)
    t = 6 * PERIOD
    loop.advance(t)
    assert (loop.tap_high(3, t) and not loop.tap_high(5, t)) == harm


def test_phase_step_from_a_measured_error_settles_to_the_same_lock():
    # k is 0.057 a cycle, so 200 cycles leave none of the 20 ps start
    locked = phase.phase_step(linear_delay, linear_charge, C_NODE, PERIOD, V_LOCK, 100e-12, 200)
    late = phase.phase_step(linear_delay, linear_charge, C_NODE, PERIOD, V_LOCK, 100e-12, 200,
                            start_error_s=20e-12)
    assert late[0] > locked[0]
    assert late[-1] == pytest.approx(locked[-1], abs=0.2e-12)


@pytest.mark.parametrize("periods, flagged", [(1.0, False), (1.5, False), (1.95, False), (2.05, True),
                                              (3.0, True), (4.0, True)])
def test_period_check_counts_reference_edges_before_the_first_tap_8_edge(periods, flagged):
    loop = phase.Loop(lambda v, band: periods * PERIOD, lambda e, v: 0.0, lambda v: C_NODE, PERIOD, V_LOCK)
    for n in range(12):
        loop.run_line = n >= 2
        loop.ref_rise(n * PERIOD)
    t = 12 * PERIOD
    loop.advance(t)
    print(f"D = {periods} T: period check set at {loop.harm_since}")
    assert (loop.harm_since is not None) == flagged
    assert loop.harm(t) or not flagged

    # the flag holds while run_line is high and clears when it falls
    loop.ref_rise(t)
    assert (loop.harm_since is not None) == flagged
    loop.run_line = False
    loop.ref_rise(t + PERIOD)
    assert loop.harm_since is None


def test_four_periods_are_seen_only_by_the_period_check():
    """At D = 4T and 50 % duty every tap edge sits on a reference edge, so tap 3 and tap 5 read
    alike, and only the period check flags the start."""
    loop = phase.Loop(lambda v, band: 4 * PERIOD, lambda e, v: 0.0, lambda v: C_NODE, PERIOD, V_LOCK)
    for n in range(12):
        loop.run_line = n >= 2
        loop.ref_rise(n * PERIOD)
    t = 12 * PERIOD
    loop.advance(t)
    assert not (loop.tap_high(3, t) and not loop.tap_high(5, t))
    assert loop.harm(t)


def test_settled_delay_off_the_period_is_a_harmonic():
    cycles = phase.SETTLED_CYCLES
    assert phase.settled_off_period(np.zeros(cycles), 2 * PERIOD, PERIOD)
    assert not phase.settled_off_period(np.zeros(cycles), PERIOD + 20e-12, PERIOD)
    assert not phase.settled_off_period(np.full(cycles, 100e-12), 2 * PERIOD, PERIOD)
    assert not phase.settled_off_period(np.r_[np.zeros(cycles - 1), np.nan], 3 * PERIOD, PERIOD)
    with pytest.raises(phase.PhaseError):
        phase.settled_off_period(np.zeros(cycles - 1), 2 * PERIOD, PERIOD)


# eight bands 1.35x apart, the shipped table's band for 100 ps cells one period long at vpre, each
# spanning 20 % each way over the window
V_PRE = 0.642
WINDOW = (0.540, 0.744)
BAND_SLOPE = math.log(1.2) / (WINDOW[1] - V_PRE)
CELLS = phase.DetectorTiming(100e-12, 100e-12, 100e-12, 100e-12, 250e-12)


@functools.lru_cache(maxsize=1)
def count_band():
    ctrl = phase.Controller.from_rtl()
    return phase.band_pick(CELLS.count(PERIOD, ctrl.first_index)[1], ctrl.thresholds)


def banded_delay(v, band):
    return PERIOD * 1.35 ** (band - count_band()) * math.exp(-BAND_SLOPE * (v - V_PRE))


def banded_run(**options):
    ctrl = phase.Controller.from_rtl()
    return phase.lock_from_enable(banded_delay, lambda e, v: linear_charge(e), lambda v: C_NODE, CELLS,
                                  ctrl, PERIOD, V_PRE, WINDOW, 30e-9, 1.2, 800, **options)


def test_count_band_is_inside_the_table():
    assert 1 <= count_band() <= 6


@pytest.mark.parametrize("start_offset, v_start", [(7, V_PRE), (7, WINDOW[0]), (3, WINDOW[1]), (-7, V_PRE),
                                                   (-7, WINDOW[1]), (0, WINDOW[0])])
def test_far_start_band_repicks_the_count_band(start_offset, v_start):
    target = count_band()
    start_band = min(7, max(0, target + start_offset))
    run = banded_run(start_band=start_band, v_start=v_start)
    steps = [n for (n, state, _), (_, before, _) in zip(run.states[1:], run.states) if state == "step" != before]
    print(f"start band {start_band} at {v_start} V: lock at cycle {run.lock_cycle}, band {run.final_band}, "
          f"steps at cycles {steps}, flags {run.flags}")
    assert run.final_band == target and run.flags["lock"] and not run.harmonic
    assert len(steps) == (start_band != target)
    assert run.lock_cycle is not None and run.lock_cycle <= 500


def test_forced_band_never_steps():
    run = banded_run(forced_band=4)
    bands = {band for _, _, band in run.states if band is not None}
    print(f"forced band 4: bands {bands}, states {sorted({s for _, s, _ in run.states})}, flags {run.flags}")
    assert not any(state == "step" for _, state, _ in run.states)
    assert run.final_band == 4 and not run.flags["lock"]
    assert not run.flags["rail"] and not run.flags["band_gap"]


def test_lock_sweep_frequencies_and_line_fit():
    import model
    table = {band: [(v, d * 1.5 ** band) for v, d in
                    [(0.54, 1.7e-9), (0.57, 1.5e-9), (0.61, 1.3e-9), (0.67, 1.13e-9), (0.74, 1.04e-9)]]
             for band in model.BANDS}
    fit = model.LineFit(table)
    for band in model.BANDS:
        coeffs = fit.coeffs[band]
        for v in (0.3, 0.54, 0.6, 0.74, 0.9):
            edge = min(max(v, 0.54), 0.74)
            numpy_fit = np.exp(np.polyval(coeffs, edge) + np.polyval(np.polyder(coeffs), edge) * (v - edge))
            assert fit(v, band) == pytest.approx(numpy_fit, rel=1e-12)

    errors = np.array([-100e-12, 0.0, 100e-12])
    pump = model.PumpFit({0.54: (errors, I_PUMP * errors), 0.74: (errors, I_PUMP * errors)})
    ladder = {"low": 0.54, "preset": 0.64, "high": 0.74}
    grid = model.sweep_frequencies(fit, pump, ladder, 300e6, 600e6)
    ends = [f for f in grid if abs(f / 50e6 - round(f / 50e6)) > 1e-9]
    expected = [f for band in model.BANDS
                for f in ((1 - model.SWEEP_PAST_END) / fit(0.54, band), (1 + model.SWEEP_PAST_END) / fit(0.74, band))
                if 300e6 <= f <= 600e6]
    print(f"sweep: {len(grid)} frequencies, past the window ends {[round(f / 1e6, 1) for f in ends]} MHz")
    assert grid[0] == 300e6 and grid[-1] == 600e6 and len(grid) == 7 + len(expected)
    assert ends == pytest.approx(sorted(expected), rel=1e-9)
