"""Known-answer tests of the phase model"""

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
