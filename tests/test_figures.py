"""Known-answer tests of the loop and model figures."""

from pathlib import Path

import numpy as np
import pytest

import figures
import measure
import spice

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 2e-9
PS = 1e-12
FC = 1e-15


def pin_case(pin_ps, skew_ps, vctrl=0.6):
    """refd and fb edges whose pin error is PIN_PS, seen behind a receiver skew of SKEW_PS."""
    refd = np.arange(len(pin_ps)) * PERIOD + 1e-9
    fb = refd + (np.array(pin_ps, dtype=float) + skew_ps) * PS
    return refd, fb, np.full(refd.size, vctrl)


# ---- receiver skew and the settling count

# skew curves that read +20 ps and -20 ps at 0.6 V, halfway between their points
LATE_SKEW = ([0.5, 0.7], [10 * PS, 30 * PS])
EARLY_SKEW = ([0.5, 0.7], [-10 * PS, -30 * PS])
SETTLING_PS = [100, 60, 30, 10] + [5] * 26


@pytest.mark.parametrize("skew, skew_ps", [(LATE_SKEW, 20), (EARLY_SKEW, -20)])
def test_skew_is_taken_off_the_pfd_error(skew, skew_ps):
    print(f"receiver skew {skew_ps:+d} ps at 0.6 V")
    refd, fb, vctrl = pin_case(SETTLING_PS, skew_ps)
    errors = figures.pin_errors(refd, fb, vctrl, *skew, PERIOD)
    assert errors / PS == pytest.approx(SETTLING_PS, abs=1e-3)


@pytest.mark.parametrize("skew, skew_ps", [(LATE_SKEW, 20), (EARLY_SKEW, -20)])
@pytest.mark.parametrize("sign", [1, -1])
def test_skew_settling_count_with_tap_8_late_and_early(skew, skew_ps, sign):
    # |error| is 30 ps at cycle 2 and at most 10 ps after it, within the 40 ps window
    pin = [sign * e for e in SETTLING_PS]
    print(f"tap 8 {'late' if sign > 0 else 'early'}, receiver skew {skew_ps:+d} ps")
    refd, fb, vctrl = pin_case(pin, skew_ps)
    errors = figures.pin_errors(refd, fb, vctrl, *skew, PERIOD)
    assert figures.lock_verdict(errors, [0.375], 16, 40 * PS) == (2, None)


def test_skew_follows_vctrl_edge_by_edge():
    # 0.5 V reads 10 ps, 0.55 V 15 ps and 0.7 V 30 ps of skew
    refd = np.array([0.0, 1.0, 2.0]) * PERIOD
    fb = refd + np.array([10.0, 15.0, 30.0]) * PS + 7 * PS
    errors = figures.pin_errors(refd, fb, [0.5, 0.55, 0.7], *LATE_SKEW, PERIOD)
    assert errors / PS == pytest.approx([7, 7, 7], abs=1e-3)


def test_skew_without_a_paired_edge_gives_no_lock():
    refd, fb, vctrl = pin_case([5] * 20, 20)
    fb = np.delete(fb, 19)
    errors = figures.pin_errors(refd, fb, vctrl, *LATE_SKEW, PERIOD)
    assert np.isnan(errors[19])
    locked, why = figures.lock_verdict(errors, [0.375], 16, 40 * PS)
    assert locked is None and "no lock" in why


def test_skew_array_of_the_wrong_length_fails():
    refd, fb, _ = pin_case([5] * 4, 0)
    with pytest.raises(measure.MeasureError):
        figures.pin_errors(refd, fb, [0.6] * 3, *LATE_SKEW, PERIOD)
    with pytest.raises(measure.MeasureError):
        figures.pin_errors(refd, fb, [0.6] * 4, [0.6], [10 * PS], PERIOD)


def test_lock_verdict_refuses_a_harmonic_and_a_short_tail():
    errors = np.array([5.0] * 40) * PS
    locked, why = figures.lock_verdict(errors, [0.375, 0.75], 16, 40 * PS)
    assert locked is None and "harmonic" in why
    errors = np.array([80.0] * 30 + [5.0] * 10) * PS
    locked, why = figures.lock_verdict(errors, [0.375], 16, 40 * PS)
    assert locked is None and "fewer than 16" in why


# ---- static phase error

@pytest.mark.parametrize("tail_ps, expected", [
    ([-2, 4, -6, 8], 5.0),
    ([2, -4, 6, -8], 5.0),
    ([-24, -25, -23, -24], 24.0),
    ([12.5, 12.5, 12.5, 12.5], 12.5),
])
def test_spe_of_the_last_cycles_in_both_signs(tail_ps, expected):
    errors = np.array([-100.0, 40.0, 300.0] + tail_ps) * PS
    assert figures.spe_ps(errors, 4) == pytest.approx(expected, abs=1e-9)


def test_spe_of_a_recorded_step_run():
    # cut of the step run's ref and tap 8 rising edges, CI loop bench at slow, 300 MHz, schematic;
    # that run printed a settled error of mean -24.25 ps, -25.4 to -23.1 ps, and spe_ps = 24.25
    wave = spice.read_wrdata(CASES / "loop_step_slow_300.txt")
    level = 1.14 / 2
    ref = measure.crossings(wave["time"], wave["v(ref)"], level, "rise")
    tap8 = measure.crossings(wave["time"], wave["v(tap8)"], level, "rise")
    errors = measure.pair_edges(ref, tap8, 1 / 300e6)[8:48]
    print("step run errors (ps): " + " ".join(f"{e * 1e12:.1f}" for e in errors))
    assert errors[[0, 2, 36, 38]] / PS == pytest.approx([-114.7, 9.9, -24.2, -23.5], abs=0.05)
    assert np.min(errors[-16:]) / PS == pytest.approx(-25.4, abs=0.05)
    assert np.max(errors[-16:]) / PS == pytest.approx(-23.1, abs=0.05)
    assert figures.spe_ps(errors, 16) == pytest.approx(24.25, abs=0.005)


def test_spe_without_a_whole_tail_fails():
    with pytest.raises(measure.MeasureError):
        figures.spe_ps(np.array([5.0, 6.0]) * PS, 4)
    with pytest.raises(measure.MeasureError):
        figures.spe_ps(np.array([5.0, np.nan, 5.0, 5.0]) * PS, 4)


# ---- step error

@pytest.mark.parametrize("skew_ps, expected_ps", [(20, [-10, -15, -17.5]), (-20, [-10, 5, 12.5])])
def test_skew_of_the_step_model_in_both_signs(skew_ps, expected_ps):
    # a model that halves its start error each cycle, started from -10 ps at the pin: with +20 ps
    # of skew it sees 10, 5, 2.5 ps, with -20 ps it sees -30, -15, -7.5 ps
    def halving(start):
        return start * np.array([1.0, 0.5, 0.25])

    predicted = figures.step_at_pin(halving, -10 * PS, skew_ps * PS)
    assert predicted / PS == pytest.approx(expected_ps, abs=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_step_error_against_the_largest_error_after_the_first_cycle(sign):
    # gaps 13, 10, 10 and 5 ps; the largest error after the first cycle is 10 ps
    measured = sign * np.array([-100.0, 10.0, -4.0, -8.0]) * PS
    predicted = sign * np.array([-87.0, 20.0, 6.0, -3.0]) * PS
    assert figures.step_error_pct(measured, predicted) == pytest.approx(130.0)


def test_step_error_of_a_model_that_matches():
    measured = np.array([-100.0, 20.0, 8.0, 3.0]) * PS
    assert figures.step_error_pct(measured, measured) == 0.0
    assert figures.step_error_pct(measured, 1.1 * measured) == pytest.approx(50.0)


def test_step_error_of_unequal_or_missing_cycles_fails():
    measured = np.array([-100.0, 20.0, 8.0]) * PS
    with pytest.raises(measure.MeasureError):
        figures.step_error_pct(measured, measured[:2])
    with pytest.raises(measure.MeasureError):
        figures.step_error_pct(measured, np.array([-100.0, np.nan, 8.0]) * PS)
    with pytest.raises(measure.MeasureError):
        figures.step_error_pct(np.array([-100.0, 0.0, 0.0]) * PS, measured)


# ---- pump charge per cycle

PUMP_PERIOD = 1 / 600e6
PUMP_REFS = [2e-9 + k * PUMP_PERIOD for k in range(8)]
STEP = 0.05e-12


def pump_current(pulses):
    """Held-node current: 60 nA of leakage (0.1 fC a cycle) and (start, length, amps) pulses."""
    t = np.arange(0, PUMP_REFS[-1] + PUMP_PERIOD, STEP)
    current = np.full(t.size, 0.1 * FC / PUMP_PERIOD)
    for start, length, amps in pulses:
        current[(t >= start - STEP / 2) & (t < start + length - STEP / 2)] += amps
    return t, current


def test_pump_charge_of_each_cycle():
    # a 20 ps up pulse of 50 uA carries 1 fC, a 20 ps down pulse -1 fC
    t, current = pump_current([(PUMP_REFS[1], 20e-12, 50e-6), (PUMP_REFS[2], 20e-12, -50e-6)])
    charges = figures.cycle_charges(t, current, PUMP_REFS[:4], PUMP_PERIOD)
    assert charges / FC == pytest.approx([0.1, 1.1, -0.9, 0.1], abs=0.01)


def test_pump_charge_up_and_down_with_their_tails():
    # cycle 0 holds a start-up charge of 5 fC that the zero-error charge must leave out; the up
    # error gives 1 fC in its cycle and a 0.2 fC tail in the next, the down error the mirror
    tail = 0.8 * PUMP_PERIOD
    t, current = pump_current([
        (PUMP_REFS[0], 100e-12, 50e-6),
        (PUMP_REFS[4], 20e-12, 50e-6), (PUMP_REFS[4] + tail, 4e-12, 50e-6),
        (PUMP_REFS[6], 20e-12, -50e-6), (PUMP_REFS[6] + tail, 4e-12, -50e-6),
    ])
    charges = figures.cycle_charges(t, current, PUMP_REFS, PUMP_PERIOD)
    errors, totals = figures.error_charges(charges, 4, [20 * PS, -20 * PS])
    print("pump: " + ", ".join(f"{e * 1e12:+.0f} ps {q * 1e15:+.3f} fC" for e, q in zip(errors, totals)))
    assert errors / PS == pytest.approx([-20, 0, 20])
    assert totals / FC == pytest.approx([-1.1, 0.1, 1.3], abs=0.01)


def test_pump_totals_from_known_cycle_charges():
    # zero-error charge (0.2 + 0.3 + 0.4) / 3 = 0.3 fC; +5 ps: 0.8 + 0.5 - 0.3; -5 ps: -0.4 + 0.1 - 0.3
    charges = np.array([9.0, 0.2, 0.3, 0.4, 0.8, 0.5, -0.4, 0.1]) * FC
    errors, totals = figures.error_charges(charges, 4, [5 * PS, -5 * PS])
    assert errors / PS == pytest.approx([-5, 0, 5])
    assert totals / FC == pytest.approx([-0.6, 0.3, 1.0])


def test_pump_run_that_misses_a_cycle_fails():
    t, current = pump_current([])
    with pytest.raises(measure.MeasureError, match="does not cover"):
        figures.cycle_charges(t, current, PUMP_REFS + [PUMP_REFS[-1] + PUMP_PERIOD], PUMP_PERIOD)
    with pytest.raises(measure.MeasureError):
        figures.error_charges(np.zeros(7), 4, [5 * PS, -5 * PS])


# ---- vctrl node

def test_node_capacitance_and_preset_conductance():
    # 1.5 pF at 1 MHz: imag(y) = 2 pi 1e6 1.5e-12 = 9.424778e-6 S
    v, c, g = figures.node_row(0.6, (2.4e-8, 9.424778e-6), (52.5e-6, 3.0e-6), 1e6)
    assert v == 0.6
    assert c == pytest.approx(1.5e-12, rel=1e-6)
    assert g == pytest.approx(52.5e-6)
    _, c, _ = figures.node_row(0.6, (0.0, 9.424778e-6), (1e-6, 0.0), 2e6)
    assert c == pytest.approx(0.75e-12, rel=1e-6)


@pytest.mark.parametrize("off, on", [((0.0, -9.4e-6), (52.5e-6, 0.0)), ((0.0, 9.4e-6), (-52.5e-6, 0.0)),
                                     ((0.0, 0.0), (52.5e-6, 0.0)), ((0.0, float("nan")), (52.5e-6, 0.0))])
def test_node_of_the_wrong_sign_fails(off, on):
    with pytest.raises(measure.MeasureError):
        figures.node_row(0.6, off, on, 1e6)


# ---- loop gain

@pytest.mark.parametrize("e_lock_ps", [-3.0, 0.0, 4.0])
def test_loop_gain_from_steps_of_both_signs(e_lock_ps):
    # k = 0.32 for the late step and 0.28 for the early one: 1.6 ps and -1.4 ps past the static error
    after = np.array([e_lock_ps + 1.6, e_lock_ps - 1.4]) * PS
    k = figures.loop_gain(after, [5 * PS, -5 * PS], e_lock_ps * PS)
    assert k == pytest.approx(0.30)


def test_loop_gain_of_a_single_step_and_bad_steps():
    assert figures.loop_gain([2.5 * PS], [-5 * PS], 4 * PS) == pytest.approx(0.3)
    with pytest.raises(measure.MeasureError):
        figures.loop_gain([1 * PS], [0.0], 0.0)
    with pytest.raises(measure.MeasureError):
        figures.loop_gain([1 * PS, 2 * PS], [5 * PS], 0.0)


# ---- ten-cycle run and phases

def test_count_errors_both_ways():
    assert figures.count_errors(24, 24, 3, 3) == 0
    assert figures.count_errors(25, 24, 3, 3) == 0
    assert figures.count_errors(23, 24, 3, 3) == 0
    assert figures.count_errors(26, 24, 3, 3) == 1
    assert figures.count_errors(22, 24, 3, 3) == 1
    assert figures.count_errors(25, 24, 4, 3) == 1
    assert figures.count_errors(30, 24, 4, 3) == 2


def test_sign_errors_against_the_rest_point():
    # rest point 24 ps early: a first cycle at -10 ps sits 14 ps late of it, so a pull in is right
    assert figures.sign_errors(-10 * PS, -24 * PS, -3 * PS) == 0
    assert figures.sign_errors(-10 * PS, -24 * PS, +3 * PS) == 1
    # the same first cycle against a rest point at 0 sits early, so the right pull is out
    assert figures.sign_errors(-10 * PS, 0.0, +3 * PS) == 0
    assert figures.sign_errors(-10 * PS, 0.0, -3 * PS) == 1
    with pytest.raises(measure.MeasureError):
        figures.sign_errors(-24 * PS, -24 * PS, 1 * PS)


def test_phase_spacing_worst_with_sign():
    period = 1.6e-9
    quarter = period / 4
    base = np.arange(5) * period
    # ph90 10 ps late on the second cycle, ph270 6 ps early on every cycle
    ph0 = base
    ph90 = base + quarter + np.array([0, 10, 0, 0, 0]) * PS
    ph180 = base + 2 * quarter
    ph270 = base + 3 * quarter - 6 * PS
    worst = figures.phase_spacing([ph0, ph90, ph180, ph270], period)
    assert worst / PS == pytest.approx([10, -10, -6, 6])
    with pytest.raises(measure.MeasureError):
        figures.phase_spacing([ph0, ph90, ph180], period)
    with pytest.raises(measure.MeasureError):
        figures.phase_spacing([ph0[:1], ph90, ph180, ph270], period)


def rail_wave():
    t = np.linspace(0.0, 100e-9, 1001)
    hi = np.where((t > 40e-9) & (t < 60e-9), 1.2, 0.0)
    lo = np.where(t > 80e-9, 1.2, 0.0)
    return t, hi, lo


def test_rail_flags_counts_each_flagged_sample_once():
    t, hi, lo = rail_wave()
    assert figures.rail_flags(t, hi, lo, [10e-9, 30e-9], 0.6) == 0
    assert figures.rail_flags(t, hi, lo, [10e-9, 50e-9, 70e-9, 90e-9], 0.6) == 2
    assert figures.rail_flags(t, hi, hi, [50e-9], 0.6) == 1


def test_rail_flags_reads_lo_as_well_as_hi():
    t, hi, lo = rail_wave()
    assert figures.rail_flags(t, np.zeros_like(t), lo, [90e-9, 95e-9], 0.6) == 2
    assert figures.rail_flags(t, hi, np.zeros_like(t), [90e-9, 95e-9], 0.6) == 0


@pytest.mark.parametrize("samples", [[], [120e-9], [-1e-9, 50e-9]])
def test_rail_flags_without_usable_samples_fails(samples):
    t, hi, lo = rail_wave()
    with pytest.raises(measure.MeasureError):
        figures.rail_flags(t, hi, lo, samples, 0.6)
