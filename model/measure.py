"""Figures from simulated waveforms: edges, periods, duty, phase error, lock, power."""

import numpy as np


class MeasureError(ValueError):
    pass


def _checked(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError("time and signal must be equal 1-D arrays of two points or more")
    if not np.all(np.isfinite(t)) or not np.all(np.isfinite(v)):
        raise MeasureError("waveform holds a NaN or an infinity")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time runs backwards")
    return t, v


def crossings(t, v, level, edge="rise"):
    """Times where V crosses LEVEL, linearly interpolated; edge is 'rise' or 'fall'."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    t, v = _checked(t, v)
    above = v > level
    if edge == "rise":
        idx = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        idx = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = v[idx], v[idx + 1]
    t0, t1 = t[idx], t[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def periods(edges):
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise MeasureError("need two edges or more for a period")
    return np.diff(edges)


def frequency(t, v, level, skip=2):
    """Mean frequency from rising edges, leaving out the first SKIP edges (start-up)."""
    edges = crossings(t, v, level, "rise")[skip:]
    return 1.0 / float(np.mean(periods(edges)))


def duty(t, v, level):
    """Share of each whole period spent high, one value per rising-to-rising period."""
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    out = []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if inside.size != 1:
            raise MeasureError(f"{inside.size} falling edges between rising edges at {start:.4g} s and {stop:.4g} s")
        out.append((inside[0] - start) / (stop - start))
    if not out:
        raise MeasureError("no whole period to measure duty on")
    return np.array(out)


def pair_edges(ref_edges, fb_edges, period):
    """Phase error fb - ref for each reference edge, taking the feedback edge nearest to it
    within half a period; reference edges with no such feedback edge get NaN."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if period <= 0:
        raise MeasureError("period must be positive")
    err = np.full(ref_edges.shape, np.nan)
    if fb_edges.size == 0:
        return err
    pos = np.searchsorted(fb_edges, ref_edges)
    for i, (r, p) in enumerate(zip(ref_edges, pos)):
        near = [fb_edges[j] for j in (p - 1, p) if 0 <= j < fb_edges.size]
        best = min(near, key=lambda f: abs(f - r))
        if abs(best - r) < period / 2:
            err[i] = best - r
    return err


def lock_cycle(errors, window):
    """Index of the first cycle after which |error| stays within WINDOW to the end; None if never.
    A NaN (no paired edge) counts as out of the window."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0:
        raise MeasureError("no cycles to judge lock on")
    inside = np.abs(np.nan_to_num(errors, nan=np.inf)) <= window
    if not inside[-1]:
        return None
    outside = np.nonzero(~inside)[0]
    return 0 if outside.size == 0 else int(outside[-1] + 1)


def static_phase_error(errors, locked_from):
    """Mean of |error| over the cycles from LOCKED_FROM on."""
    tail = np.asarray(errors, dtype=float)[locked_from:]
    if tail.size == 0 or np.any(np.isnan(tail)):
        raise MeasureError("no complete locked stretch to average")
    return float(np.mean(np.abs(tail)))


def average_power(t, i_supply, vdd, t_from, t_to):
    """Mean power from a supply current (positive out of the source into the circuit)."""
    t, i_supply = _checked(t, i_supply)
    if not t[0] <= t_from < t_to <= t[-1]:
        raise MeasureError("power window lies outside the run")
    keep = (t >= t_from) & (t <= t_to)
    tt, ii = t[keep], i_supply[keep]
    return float(vdd * np.trapezoid(ii, tt) / (tt[-1] - tt[0]))
