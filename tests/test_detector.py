"""Detector bench measurements and the encoder RTL"""

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

import tdc

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "detector_patterns.txt"


def patterns():
    rows = []
    for line in CASES.read_text().splitlines():
        if line.startswith("#") or not line.strip():
            continue
        bits, found, count, _ = line.split(maxsplit=3)
        rows.append(([int(b) for b in bits], bool(int(found)), int(count)))
    return rows


def ramp_edges(t, delays, width, level_high=1.2, edge_time=40e-12):
    """Taps that rise at each delay and fall WIDTH later, with linear edges."""
    taps = []
    for d in delays:
        v = np.interp(t, [0, d, d + edge_time, d + width, d + width + edge_time, 1],
                      [0, 0, level_high, level_high, 0, 0])
        taps.append(v)
    return taps


# encoder mirror
def test_patterns_from_cases():
    print("checking the encoder mirror on the case patterns")
    for bits, found, count in patterns():
        assert tdc.encode(bits) == (found, count)


def test_encode_rejects_bad_input():
    with pytest.raises(tdc.BenchError):
        tdc.encode([0] * 63)
    with pytest.raises(tdc.BenchError):
        tdc.encode([0] * 62 + [2, 0])


def test_bus_value_msb_first():
    levels = [1.2, 0, 0, 1.2, 0, 1.2]
    assert tdc.bus_value(levels, 1.2) == 37
    assert tdc.bus_value(levels[::-1], 1.2) == 41


# delays along the line
def test_follow_edge_rise_and_fall():
    t = np.linspace(0, 4e-9, 40001)
    delays = [0.5e-9, 0.6e-9, 0.75e-9]
    taps = ramp_edges(t, delays, 1e-9)
    up = tdc.follow_edge(t, taps, 0.6, 0.2e-9, "rise")
    down = tdc.follow_edge(t, taps, 0.6, up[0], "fall")
    assert np.allclose(up, np.array(delays) + 20e-12, atol=0.2e-12)
    assert np.allclose(down, np.array(delays) + 1.02e-9, atol=0.2e-12)
    assert np.allclose(np.diff(up), [100e-12, 150e-12], atol=0.2e-12)


def test_follow_edge_missing_tap_raises():
    t = np.linspace(0, 4e-9, 4001)
    taps = ramp_edges(t, [0.5e-9, 0.6e-9], 1e-9) + [np.zeros_like(t)]
    with pytest.raises(tdc.BenchError):
        tdc.follow_edge(t, taps, 0.6, 0.2e-9)


def test_implied_count():
    delays = 100e-12 * np.arange(64) + 50e-12
    clocks = np.full(64, 250e-12)
    # 100 i + 50 > 3333 + 250 first at i = 36
    assert tdc.implied_count(delays, clocks, 3333e-12) == 36
    assert tdc.implied_count(delays, clocks, 1667e-12) == 19
    # a period longer than the line leaves no count
    assert tdc.implied_count(delays, clocks, 8e-9) is None


def test_implied_count_on_a_cut_line():
    delays = 100e-12 * np.arange(32) + 50e-12
    clocks = np.full(32, 250e-12)
    assert tdc.implied_count(delays, clocks, 1667e-12, flops=32) == 19
    assert tdc.implied_count(delays, clocks, 3333e-12, flops=32) is None
    with pytest.raises(tdc.BenchError):
        tdc.implied_count(delays, clocks, 1667e-12)


def test_implied_count_rejects_bad_input():
    delays = 100e-12 * np.arange(64)
    with pytest.raises(tdc.BenchError):
        tdc.implied_count(delays[:63], np.zeros(63), 3e-9)
    with pytest.raises(tdc.BenchError):
        tdc.implied_count(delays[::-1], np.zeros(64), 3e-9)
    with pytest.raises(tdc.BenchError):
        tdc.implied_count(delays, np.zeros(64), -1e-9)


def test_settle_cycle():
    assert tdc.settle_cycle([False, True, True, True], [0, 36, 36, 35], 35) == 2
    assert tdc.settle_cycle([True, True, True, True], [36, 30, 36, 36], 35) == 3
    assert tdc.settle_cycle([True] * 3, [34, 35, 36], 35) == 1


def test_settle_cycle_never_right_raises():
    with pytest.raises(tdc.BenchError):
        tdc.settle_cycle([True, True], [35, 38], 35)
    with pytest.raises(tdc.BenchError):
        tdc.settle_cycle([True, False], [35, 35], 35)
    with pytest.raises(tdc.BenchError):
        tdc.settle_cycle([True], [35], None)
    with pytest.raises(tdc.BenchError):
        tdc.settle_cycle([], [], 35)


def test_worst_in_both_orders():
    fast = {"settle": 2, "cells": np.array([70e-12, 72e-12]), "span": 4.5e-9}
    slow = {"settle": 4, "cells": np.array([65e-12, 90e-12]), "span": 4.2e-9}
    for runs in ([fast, slow], [slow, fast]):
        settle, cell_min, span = tdc.worst(runs, runs)
        assert settle == 4
        assert cell_min == pytest.approx(65e-12)
        assert span == pytest.approx(4.2e-9)
    with pytest.raises(tdc.BenchError):
        tdc.worst([], [fast])


def test_lagged_td_inserts_cells():
    name, text = tdc.lagged_td(2)
    assert name == "td_lag2"
    assert ".subckt td_lag2 " in text and ".ends td_lag2" in text
    assert "Xlag1 VDD VSS refn refn_lag1 td_cell" in text
    assert "Xlag2 VDD VSS refn_lag1 refn_lag2 td_cell" in text
    assert "Xroot ckr refn_lag2 VDD VSS sg13g2_inv_4" in text


def test_cut_td_keeps_branches_0_and_1():
    name, text = tdc.lagged_td(1)
    cut = tdc.cut_td(text)
    assert cut.count(" tspc") == 32
    assert "Xwgate2 ck2 VSS cparasitic C=40f" in cut and "Xwgate1 " not in cut
    assert "Xflop31 VDD VSS ck1 tap31 q31 tspc" in cut and "Xflop32 " not in cut
    assert "Xcell33 VDD VSS tap32 tap33 td_cell" in cut and "Xcell34 " not in cut
    assert "Xwtap33 " in cut and "Xwtap34 " not in cut
    assert all(f"Xbranch{b} ck{b} ckr" in cut for b in range(4))
    assert "Rlow32 q32 VSS" in cut and "Rlow63 q63 VSS" in cut
    assert "Xspare " not in cut and "Xcell65 " not in cut
    assert f".subckt {name} " in cut and f".ends {name}" in cut


# encoder RTL against the mirror
def test_rtl_matches_mirror(tmp_path):
    iverilog = shutil.which("iverilog")
    assert iverilog, "iverilog is needed to check the encoder RTL"
    rows = patterns()
    rng = np.random.default_rng(7)
    for _ in range(200):
        period = rng.uniform(11, 55)
        lag = rng.integers(0, 4)
        high = rng.uniform(0.4, 0.6) * period
        index = np.arange(64) - lag
        phase = np.mod(-index, period)
        bits = ((phase > 0) & (phase <= high) | (index < 0)).astype(int)
        rows.append((list(bits), *tdc.encode(bits)))
    vectors = tmp_path / "vectors.txt"
    vectors.write_text("".join("".join(str(b) for b in reversed(bits)) + "\n" for bits, _, _ in rows))
    bench = tmp_path / "tb.sv"
    bench.write_text(f"""`timescale 1ns / 1ps
module tb;
  logic [63:0] vectors [{len(rows)}];
  logic [63:0] td_q;
  logic [5:0] count;
  logic found;
  flaquad_encoder dut (.td_q_i(td_q), .count_o(count), .found_o(found));
  initial begin
    $readmemb("{vectors}", vectors);
    for (int i = 0; i < {len(rows)}; i++) begin
      td_q = vectors[i];
      #1 $display("%0d %0d", found, count);
    end
  end
endmodule
""")
    subprocess.run([iverilog, "-g2012", "-o", str(tmp_path / "tb.vvp"), str(bench),
                    str(ROOT / "rtl" / "flaquad_encoder.sv")], check=True)
    out = subprocess.run(["vvp", str(tmp_path / "tb.vvp")], check=True, capture_output=True, text=True).stdout
    got = [tuple(int(x) for x in line.split()) for line in out.splitlines() if line.strip()]
    assert len(got) == len(rows)
    print(f"encoder RTL checked on {len(rows)} patterns")
    for (bits, found, count), (rtl_found, rtl_count) in zip(rows, got):
        assert (bool(rtl_found), rtl_count) == (found, count), "".join(str(b) for b in bits)
