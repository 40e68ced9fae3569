"""Known-answer tests of the duty bench's measurement."""

import numpy as np
import pytest

import duty
import measure


def clock(t, period, high, delay):
    phase = np.mod(t - delay, period)
    return np.where(phase < high, 1.2, 0.0)


def signals_with(duties, period=1e-9):
    t = np.arange(0, 8 * period, 1e-12)
    return t, {f"out_{p}": clock(t, period, d * period, k * period / 4)
               for k, (p, d) in enumerate(zip(("ph0", "ph90", "ph180", "ph270"), duties))}


@pytest.mark.parametrize("duties", [(0.48, 0.50, 0.51, 0.53), (0.53, 0.51, 0.50, 0.48)])
def test_each_phase_keeps_its_own_duty(duties):
    t, signals = signals_with(duties)
    got = duty.output_duties(t, signals, 0.6)
    assert got == pytest.approx(duties, abs=0.002)
    assert min(got) == pytest.approx(0.48, abs=0.002) and max(got) == pytest.approx(0.53, abs=0.002)


def test_a_stuck_output_fails():
    t, signals = signals_with((0.5, 0.5, 0.5, 0.5))
    signals["out_ph90"] = np.zeros_like(t)
    with pytest.raises(measure.MeasureError):
        duty.output_duties(t, signals, 0.6)
