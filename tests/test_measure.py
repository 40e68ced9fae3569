"""Known-answer tests of the waveform measurements."""

import numpy as np
import pytest

import measure


def square(period, duty, cycles, delay=0.0, points=400, vdd=1.2):
    """A trapezoid clock with 10 ps edges, sampled finely."""
    t = np.linspace(0, period * cycles, cycles * points + 1)
    phase = np.mod(t - delay, period) / period
    v = np.where(phase < duty, vdd, 0.0)
    edge = 10e-12 / period
    v = np.clip(np.minimum(phase / edge, (duty - phase) / edge + 1), 0, 1) * vdd
    v[t < delay] = 0.0
    return t, v


def test_crossings_rise_and_fall_are_not_swapped():
    t = np.array([0, 1, 2, 3, 4.0])
    v = np.array([0, 1, 1, 0, 0.0])
    assert measure.crossings(t, v, 0.5, "rise") == pytest.approx([0.5])
    assert measure.crossings(t, v, 0.5, "fall") == pytest.approx([2.5])


def test_crossings_reject_bad_edge_and_garbled_input():
    t = np.array([0, 1, 2.0])
    with pytest.raises(measure.MeasureError):
        measure.crossings(t, t, 0.5, "up")
    with pytest.raises(measure.MeasureError):
        measure.crossings(t, np.array([0, np.nan, 1.0]), 0.5)
    with pytest.raises(measure.MeasureError):
        measure.crossings(t, np.array([0, 1.0]), 0.5)
    with pytest.raises(measure.MeasureError):
        measure.crossings(np.array([0, 2, 1.0]), t, 0.5)


def test_frequency_of_known_clock():
    t, v = square(2e-9, 0.5, 20)
    assert measure.frequency(t, v, 0.6) == pytest.approx(500e6, rel=1e-3)
    t, v = square(1e-9, 0.5, 40)
    assert measure.frequency(t, v, 0.6) == pytest.approx(1e9, rel=1e-3)


def test_duty_of_forty_and_sixty_percent():
    for want in (0.4, 0.6):
        t, v = square(1.6667e-9, want, 12)
        got = measure.duty(t, v, 0.6)
        assert np.allclose(got, want, atol=0.005)


def test_duty_fails_without_a_whole_period():
    t = np.linspace(0, 4, 401)
    with pytest.raises(measure.MeasureError):
        measure.duty(t, np.where(t > 0.5, 1.0, 0.0), 0.5)


def test_pair_edges_keeps_sign():
    ref = np.array([0.0, 1.0, 2.0, 3.0])
    late = ref + 0.1
    early = ref - 0.2
    assert measure.pair_edges(ref, late, 1.0) == pytest.approx([0.1] * 4)
    assert measure.pair_edges(ref, early, 1.0) == pytest.approx([-0.2] * 4)


def test_pair_edges_marks_missing_feedback():
    err = measure.pair_edges(np.array([0.0, 1.0, 2.0]), np.array([1.05]), 1.0)
    assert np.isnan(err[0]) and err[1] == pytest.approx(0.05) and np.isnan(err[2])


def test_lock_cycle_counts_from_the_last_excursion():
    window = 40e-12
    errors = np.array([300, 200, 100, 30, 50, 20, 10, 5, 0]) * 1e-12
    assert measure.lock_cycle(errors, window) == 5
    assert measure.lock_cycle(-errors, window) == 5
    assert measure.lock_cycle(np.array([10, 20, 100]) * 1e-12, window) is None
    assert measure.lock_cycle(np.array([np.nan, 10e-12]), window) == 1
    with pytest.raises(measure.MeasureError):
        measure.lock_cycle(np.array([]), window)


def test_static_phase_error_is_mean_of_magnitude():
    errors = np.array([100, 10, -20, 10, -20]) * 1e-12
    assert measure.static_phase_error(errors, 1) == pytest.approx(15e-12)
    with pytest.raises(measure.MeasureError):
        measure.static_phase_error(errors, 5)


def test_average_power_of_known_current():
    t = np.linspace(0, 10e-9, 1001)
    i = np.where(t < 5e-9, 1e-3, 3e-3)
    assert measure.average_power(t, i, 1.2, 5e-9, 10e-9) == pytest.approx(3.6e-3, rel=1e-2)
    assert measure.average_power(t, i, 1.2, 0, 4e-9) == pytest.approx(1.2e-3, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.average_power(t, i, 1.2, 5e-9, 20e-9)
