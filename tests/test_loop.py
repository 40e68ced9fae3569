"""Known-answer tests of the loop bench's figures."""

import numpy as np
import pytest

import loop
import measure

VDD = 1.2
FREF = 600e6
PERIOD = 1 / FREF


def clock(t, delays, duty=0.5):
    """A clock whose rising edge n is delayed by delays[n] (seconds), with 20 ps ramps."""
    v = np.zeros_like(t)
    for n, d in enumerate(delays):
        start = n * PERIOD + d
        ramp_up = np.clip((t - start) / 20e-12, 0, 1)
        ramp_down = np.clip((t - start - duty * PERIOD) / 20e-12, 0, 1)
        v = np.maximum(v, (ramp_up - ramp_down) * VDD)
    return v


def synthetic(errors_ps, tap3_share=0.375, spacing_ps=(0, 0, 0, 0), current=5e-3):
    cycles = len(errors_ps)
    t = np.arange(0, (cycles + 1) * PERIOD, 2e-12)
    start = 2 * PERIOD
    wave = {"time": t}
    wave["v(ref)"] = clock(t, [start] * cycles)
    wave["v(tap8)"] = clock(t, [start + e * 1e-12 for e in errors_ps])
    wave["v(tap3)"] = clock(t, [start + tap3_share * PERIOD] * cycles)
    offsets = np.cumsum([0] + list(spacing_ps[:3])) * 1e-12
    for p, off in zip((0, 90, 180, 270), offsets):
        wave[f"v(out{p})"] = clock(t, [start + p / 360 * PERIOD + off] * cycles)
    wave["i(VDD)"] = -np.full_like(t, current)
    return wave


def test_lock_spe_and_power_from_a_known_settling():
    errors = [200, 150, 100, 60, 30, 20, 10, 5] + [10] * 60
    fig = loop.loop_figures(synthetic(errors), FREF, VDD, t_enable=PERIOD)
    assert fig["no_lock"] is None
    assert fig["offset_ps"] == pytest.approx(10, abs=0.5)
    assert fig["lock_cycles"] == 4
    assert fig["spe_ps"] == pytest.approx(10.25, abs=0.5)
    assert fig["power_mw"] == pytest.approx(6.0, rel=1e-3)


def test_sign_of_the_error_does_not_change_lock():
    errors = [-200, -150, -100, -60, -30] + [-10] * 60
    fig = loop.loop_figures(synthetic(errors), FREF, VDD, t_enable=PERIOD)
    assert fig["lock_cycles"] == 4
    assert fig["spe_ps"] == pytest.approx(10.0, abs=0.5)


def test_spacing_error_lands_on_the_right_pair():
    wave = synthetic([5] * 60, spacing_ps=(12, -7, 0, 0))
    fig = loop.loop_figures(wave, FREF, VDD, t_enable=PERIOD)
    assert fig["spacing_ps"] == pytest.approx([12, 7, 0, 5], abs=0.5)
    assert fig["duty_pct"] == pytest.approx([50] * 4, abs=0.1)


def test_harmonic_lock_gives_no_lock_figure():
    fig = loop.loop_figures(synthetic([5] * 60, tap3_share=0.75), FREF, VDD, t_enable=PERIOD)
    assert fig["lock_cycles"] is None and fig["spe_ps"] is None
    assert "harmonic" in fig["no_lock"]


def test_no_lock_and_short_lock_give_no_lock_figure():
    fig = loop.loop_figures(synthetic([-60] * 60), FREF, VDD, t_enable=PERIOD)
    assert fig["lock_cycles"] is None and "no lock" in fig["no_lock"]
    assert fig["offset_ps"] == pytest.approx(-60, abs=0.5)
    fig = loop.loop_figures(synthetic([100] * 40 + [0] * 20), FREF, VDD, t_enable=PERIOD)
    assert fig["lock_cycles"] is None and "fewer than 32" in fig["no_lock"]
    assert fig["power_mw"] == pytest.approx(6.0, rel=1e-3)


def test_too_short_a_run_fails():
    with pytest.raises(measure.MeasureError, match="reference edges"):
        loop.loop_figures(synthetic([5] * 30), FREF, VDD, t_enable=PERIOD)


def test_missing_waveform_fails():
    wave = synthetic([5] * 60)
    del wave["v(tap3)"]
    with pytest.raises(KeyError):
        loop.loop_figures(wave, FREF, VDD, t_enable=PERIOD)
