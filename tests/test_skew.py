import numpy as np
import pytest
from pathlib import Path

import measure
import spice
import trim
import railc
import qed
import trimlatch

CASES = Path(__file__).resolve().parent / "cases"


def square(t, period, delay, high=1.2, rise=20e-12):
    """Clock with linear edges, first rising edge at DELAY."""
    phase = np.mod(t - delay, period)
    up = np.clip(phase / rise, 0, 1)
    down = np.clip((phase - period / 2) / rise, 0, 1)
    v = high * (up - down)
    return np.where(t < delay, 0.0, v)


def test_edge_delays_known_shift():
    t = np.linspace(0, 10e-9, 20001)
    v_in = square(t, 1e-9, 0.1e-9)
    v_out = square(t, 1e-9, 0.1e-9 + 130e-12)
    d = trim.edge_delays(t, v_in, v_out, 0.6, "rise")
    assert np.allclose(d, 130e-12, atol=1e-13)
    f = trim.edge_delays(t, v_in, v_out, 0.6, "fall")
    assert np.allclose(f, 130e-12, atol=1e-13)


def test_edge_delays_no_output_raises():
    t = np.linspace(0, 5e-9, 1001)
    with pytest.raises(measure.MeasureError):
        trim.edge_delays(t, square(t, 1e-9, 0.1e-9), np.zeros_like(t), 0.6)


def test_transition_time_rise_and_fall():
    t = np.linspace(0, 4e-9, 40001)
    v = square(t, 2e-9, 0.5e-9, rise=50e-12)
    r = trim.transition_times(t, v, 0.12, 1.08, "rise")
    f = trim.transition_times(t, v, 0.12, 1.08, "fall")
    assert np.allclose(r, 40e-12, atol=2e-13)
    assert np.allclose(f, 40e-12, atol=2e-13)
    with pytest.raises(measure.MeasureError):
        trim.transition_times(t, v, 1.08, 0.12)


def test_reach_takes_smaller_side_both_orders():
    assert trim.reach(300e-12, 330e-12, 370e-12) == pytest.approx(30e-12)
    assert trim.reach(290e-12, 330e-12, 355e-12) == pytest.approx(25e-12)
    with pytest.raises(measure.MeasureError):
        trim.reach(float("nan"), 330e-12, 355e-12)


def test_logic_levels_and_errors():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.2, 0.6, 1.2])
    assert list(railc.logic_levels(t, v, [0.0, 1.0, 2.0], 1.2)) == [0, 1, -1]
    with pytest.raises(measure.MeasureError):
        railc.logic_levels(t, v, [4.0], 1.2)
    assert railc.count_errors([1, 0, -1], [1, 1, 0]) == 2
    assert railc.count_errors([0, 1], [0, 1]) == 0
    with pytest.raises(measure.MeasureError):
        railc.count_errors([1], [1, 0])


def test_expected_signs_follow_the_late_phase():
    assert qed.expected_signs(+5) == {1: 1, 2: 0}
    assert qed.expected_signs(-5) == {1: 0, 2: 1}
    with pytest.raises(ValueError):
        qed.expected_signs(0)


def test_time_constant_from_case_file():
    wave = spice.read_wrdata(CASES / "skew_rc_step.dat")
    tau = qed.time_constant(wave["time"], wave["v(step)"], wave["v(avg)"])
    assert tau == pytest.approx(400e-9, rel=0.01)


def test_time_constant_garbled_case_raises():
    with pytest.raises((spice.SpiceError, ValueError)):
        spice.read_wrdata(CASES / "skew_rc_garbled.dat")
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(measure.MeasureError):
        qed.time_constant(t, np.zeros_like(t), np.zeros_like(t))


def test_ripple_removes_trend():
    t = np.linspace(0, 100e-9, 100001)
    v = 0.9 + 1e4 * t + 0.5e-3 * np.sin(2 * np.pi * 600e6 * t)
    assert qed.ripple_pp(t, v, 0.0, 100e-9) == pytest.approx(1e-3, rel=0.02)
    assert qed.ripple_pp(t, 2 * v, 0.0, 100e-9) == pytest.approx(2e-3, rel=0.02)
    with pytest.raises(measure.MeasureError):
        qed.ripple_pp(t, v, 200e-9, 300e-9)


def test_excess_both_sides():
    assert trimlatch.excess([1.0, 2.0], 0.5, 2.5) == 0.0
    assert trimlatch.excess([0.2, 2.0], 0.5, 2.5) == pytest.approx(0.3)
    assert trimlatch.excess([1.0, 3.0], 0.5, 2.5) == pytest.approx(0.5)
    with pytest.raises(measure.MeasureError):
        trimlatch.excess([], 0.5, 2.5)
    with pytest.raises(measure.MeasureError):
        trimlatch.excess([1.0], 2.5, 0.5)


def test_change_times_fixed_seed_and_skew():
    a = trimlatch.change_times(np.random.default_rng(11), 5)
    b = trimlatch.change_times(np.random.default_rng(11), 5)
    assert np.array_equal(a, b)
    assert a.shape == (5, 6)
    spread = a - a.mean(axis=1, keepdims=True)
    assert np.all(np.abs(spread) <= 2 * trimlatch.SKEW)
    assert np.all(np.diff(a, axis=0) > 0)


def test_low_times_known_pulse():
    t = np.linspace(0, 10e-9, 100001)
    v = square(t, 1e-9, 0.1e-9)
    lows = qed.low_times(t, v, 0.6, 1e-9, 9e-9)
    assert np.allclose(lows, 0.5e-9, atol=1e-12)
    with pytest.raises(measure.MeasureError):
        qed.low_times(t, np.ones_like(t), 0.6, 1e-9, 9e-9)
