"""Loop and model figures from edges, errors and charges."""

import math

import numpy as np

import measure

# tap 3 lags the reference by about 3/8 of a period at the fundamental and 3/4 at two periods
HARMONIC_LAG = 0.56


# ---- settling run

def pin_errors(refd_edges, fb_edges, vctrl_at, skew_vctrl, skew_s, period):
    """tap 8 - ref at the pin for each refd edge (s).

    The pfd sees fb - refd, which is the pin's error plus the receivers' skew at that cycle's vctrl
    (the line fit's skew_s against skew_vctrl), so the skew is taken off."""
    refd_edges = np.asarray(refd_edges, dtype=float)
    vctrl_at = np.asarray(vctrl_at, dtype=float)
    if vctrl_at.shape != refd_edges.shape:
        raise measure.MeasureError(f"{vctrl_at.size} vctrl values for {refd_edges.size} refd edges")
    if len(skew_vctrl) != len(skew_s) or len(skew_s) < 2:
        raise measure.MeasureError("the receiver skew needs two vctrl points or more")
    seen = measure.pair_edges(refd_edges, fb_edges, period)
    return seen - np.interp(vctrl_at, skew_vctrl, skew_s)


def lock_verdict(errors, lag, tail, window):
    """(lock cycle, None) or (None, why not): harmonic if tap 3 lags by more than HARMONIC_LAG of a
    period, and lock only with TAIL cycles within WINDOW after it to judge."""
    errors = np.asarray(errors, dtype=float)
    lag = np.asarray(lag, dtype=float)
    if lag.size == 0:
        raise measure.MeasureError("no tap 3 lag to judge the harmonic on")
    locked = measure.lock_cycle(errors, window)
    if np.any(lag > HARMONIC_LAG):
        return None, f"harmonic lock: tap 3 lags the reference by {np.max(lag):.2f} of a period"
    if locked is None:
        return None, f"no lock: errors of the last cycles {np.round(errors[-5:] * 1e12, 1)} ps"
    if errors.size - locked < tail:
        return None, f"lock at cycle {locked} leaves fewer than {tail} locked cycles to judge"
    return locked, None


# ---- step run

def spe_ps(errors, cycles):
    """Static phase error (ps): mean of |tap 8 - ref| over the last CYCLES."""
    tail = np.asarray(errors, dtype=float)[-cycles:]
    if cycles < 1 or tail.size < cycles:
        raise measure.MeasureError(f"{tail.size} cycles for a static error over {cycles}")
    if not np.all(np.isfinite(tail)):
        raise measure.MeasureError("a settled cycle has no paired edge")
    return float(np.mean(np.abs(tail))) * 1e12


def step_at_pin(model_from, pin_error, skew):
    """Model errors at the pin for a model that runs on the delays the pfd sees. MODEL_FROM takes
    the start error as the pfd sees it, the pin's PIN_ERROR plus the receivers' SKEW, and its
    errors lose the skew again."""
    return np.asarray(model_from(pin_error + skew), dtype=float) - skew


def step_error_pct(measured, predicted):
    """Largest gap between the model's and the transistors' errors, as a share of the transistors'
    largest error after the first cycle (%)."""
    measured = np.asarray(measured, dtype=float)
    predicted = np.asarray(predicted, dtype=float)
    if measured.shape != predicted.shape or measured.size < 2:
        raise measure.MeasureError(f"{predicted.size} model cycles against {measured.size} measured")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(predicted))):
        raise measure.MeasureError("a step cycle has no error")
    largest = float(np.max(np.abs(measured[1:])))
    if largest == 0:
        raise measure.MeasureError("the transistors show no error after the step")
    return 100 * float(np.max(np.abs(predicted - measured))) / largest


# ---- pump

def cycle_charges(t, current, refs, period):
    """Charge into the held node in each cycle, from a quarter period before each reference edge.
    ngspice gives a source's current into its + pin, so charge pushed into vctrl comes out positive."""
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    charges = []
    for r in refs:
        start, stop = r - period / 4, r + 3 * period / 4
        keep = (t >= start) & (t <= stop)
        if keep.sum() < 10 or t[0] > start or t[-1] < stop:
            raise measure.MeasureError(f"pump run does not cover the cycle at {r:.4g} s")
        charges.append(float(np.trapezoid(current[keep], t[keep])))
    return np.array(charges)


def error_charges(charges, warmup, errors_s):
    """(errors, charges) sorted by error, zero error included. The zero-error charge is the mean of
    the warm-up cycles after the first. Each error's charge takes in the cycle after it, which
    collects the tail of its pulse, less one zero-error charge."""
    charges = np.asarray(charges, dtype=float)
    if warmup < 2 or charges.size != warmup + 2 * len(errors_s):
        raise measure.MeasureError(f"{charges.size} pump cycles for {warmup} warm-up cycles and "
                                   f"{len(errors_s)} errors")
    zero = float(np.mean(charges[1:warmup]))
    pairs = charges[warmup:].reshape(-1, 2)
    errors = np.array([0.0] + [float(e) for e in errors_s])
    totals = np.array([zero] + list(pairs.sum(axis=1) - zero))
    order = np.argsort(errors)
    return errors[order], totals[order]


# ---- vctrl node

def node_row(v, admittance_off, admittance_on, frequency_hz):
    """(vctrl, capacitance_f, preset_conductance_s) from the node's admittance (real, imaginary)
    at FREQUENCY_HZ with the preset off and on."""
    capacitance = admittance_off[1] / (2 * math.pi * frequency_hz)
    conductance = admittance_on[0]
    if not capacitance > 0:
        raise measure.MeasureError(f"vctrl {v:.3f} V: the node's capacitance {capacitance:.4g} F is not positive")
    if not conductance > 0:
        raise measure.MeasureError(f"vctrl {v:.3f} V: the preset conductance {conductance:.4g} S is not positive")
    return v, capacitance, conductance


# ---- loop gain

def loop_gain(next_errors, steps, e_lock):
    """k, the share of a reference step that the first cycle after it moves into the line's delay:
    the error one cycle after each step, less the static error, over the step, mean of the steps."""
    next_errors = np.asarray(next_errors, dtype=float)
    steps = np.asarray(steps, dtype=float)
    if next_errors.shape != steps.shape or steps.size == 0 or np.any(steps == 0):
        raise measure.MeasureError("loop gain needs one error for each nonzero step")
    return float(np.mean((next_errors - e_lock) / steps))


# ---- ten-cycle run

def count_errors(count, detector_count, count_band, band):
    """Failed checks of the count the controller registers: more than one off the bench's own
    detector run, and a band other than the run's."""
    return int(abs(count - detector_count) > 1) + int(count_band != band)


def sign_errors(first_error_s, rest_s, correction_s):
    """1 when the first correction does not pull tap 8 - ref back toward the loop's rest point."""
    away = first_error_s - rest_s
    if away == 0:
        raise measure.MeasureError("the ten-cycle run starts at the rest point, so no sign can be judged")
    return int(not away * correction_s < 0)


# ---- rail hold run

def rail_flags(t, hi, lo, samples, level):
    """clk8 samples (times, s) at which railc's hi or lo stands above LEVEL."""
    t = np.asarray(t, dtype=float)
    samples = np.asarray(samples, dtype=float)
    if samples.size == 0:
        raise measure.MeasureError("no clk8 sample to read railc's flags at")
    if samples[0] < t[0] or samples[-1] > t[-1]:
        raise measure.MeasureError("a clk8 sample lies outside the run")
    at = np.minimum(np.searchsorted(t, samples), t.size - 1)
    flagged = (np.asarray(hi)[at] > level) | (np.asarray(lo)[at] > level)
    return int(np.count_nonzero(flagged))


def phase_spacing(rises, period):
    """Worst rising-edge spacing less T/4 of ph0 to ph90, ph90 to ph180, ph180 to ph270 and ph270
    to the next ph0, from the four phases' rising edges (s), taken from each ph0 edge on."""
    rises = [np.asarray(r, dtype=float) for r in rises]
    if len(rises) != 4:
        raise measure.MeasureError(f"{len(rises)} phases given, four needed")
    spacing = []
    for r0 in rises[0][:-1]:
        later = [r[r > r0] for r in rises[1:]] + [rises[0][rises[0] > r0]]
        if any(x.size == 0 for x in later):
            break
        spacing.append(np.diff([r0] + [x[0] for x in later]) - period / 4)
    if not spacing:
        raise measure.MeasureError("no cycle holds all four phases")
    spacing = np.array(spacing)
    return spacing[np.argmax(np.abs(spacing), axis=0), np.arange(4)]
