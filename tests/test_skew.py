import numpy as np
import pytest

import measure
import trim
import railc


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
