#!/usr/bin/env python3
"""Delay line phases at one reference frequency."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import measure  # noqa: E402
import spice  # noqa: E402
import line  # noqa: E402

PHASES = ("ph0", "ph90", "ph180", "ph270")
TAPS = tuple(f"tap{k}" for k in range(1, 9))
CYCLES = 8
SEARCH_STEPS = 6

# delay gain of a band near its lock point (s/V), for the first search step, and that step's limit
DELAY_GAIN = -5e-9
FIRST_STEP_MAX = 0.02


class TapsError(RuntimeError):
    pass


def deck(band, vctrl, period, duty, vdd, cycles=CYCLES, outputs=False):
    """With OUTPUTS, each phase drives its trim at the middle code, an obuf and a 150 fF switch load."""
    bits = [(band >> i) & 1 for i in range(3)]
    high = duty * period - 40e-12
    lines = [
        f"dline phases band {band}",
        spice.includes(["dline.sp"]),
        "",
        f"vdd VDD 0 {vdd}",
        f"vline VDDL 0 {vdd}",
        "vss VSS 0 0",
        f"vctrl vctrl 0 {vctrl:.5f}",
        f"vrun run 0 {vdd}",
    ]
    lines += [f"vb{i} b{i} 0 {vdd * bits[i]}" for i in range(3)]
    lines += [
        f"vsrc src 0 pulse({vdd} 0 0.2n 40p 40p {period - high - 80e-12:.5g} {period:.5g})",
        "rsrc src srcr 50",
        line.REF_DRIVER,
        line.REF_LOADS,
        "xdut VDDL VSS ref run vctrl b0 b1 b2 en_pfd refd fb tap3 tap5 tap8 ph0 ph90 ph180 ph270 dline",
    ]
    for tap in ("tap3", "tap5", "tap8"):
        lines += [f"xlp_{tap} l_{tap} {tap} VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1",
                  f"xln_{tap} l_{tap} {tap} VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1",
                  f"xwl_{tap} l_{tap} VSS cparasitic C=2f"]
    for node in ("refd", "fb"):
        lines += [f"xpp_{node} p_{node} {node} VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1",
                  f"xpn_{node} p_{node} {node} VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1",
                  f"xwp_{node} p_{node} VSS cparasitic C=2f"]
    for node in PHASES:
        if outputs:
            code = " ".join(["VSS"] * 5 + ["VDD"])
            lines += [f"xtrim_{node} VDD VSS {node} tr_{node} {code} VDD trim",
                      f"xbuf_{node} VDD VSS tr_{node} out_{node} obuf",
                      f"xload_{node} out_{node} VSS cap_cmim w=10u l=10u"]
        else:
            lines += [f"xtp_{node} t_{node} {node} VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 m=1",
                      f"xtn_{node} t_{node} {node} VSS VSS sg13_lv_nmos w=1.35u l=0.13u ng=1 m=1",
                      f"xwt_{node} t_{node} VSS cparasitic C=2f"]
    stop = 0.2e-9 + cycles * period
    taps = " ".join(f"v({tap})" if tap in ("tap3", "tap5", "tap8") else f"v(xdut.{tap})" for tap in TAPS)
    phases = " ".join(f"v({p})" for p in PHASES)
    if outputs:
        phases += " " + " ".join(f"v(out_{p})" for p in PHASES)
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {period / 100:.4g} {stop:.5g}",
        f"wrdata dline_taps.dat v(ref) {taps} {phases} v(refd) v(fb)",
        f"meas tran idd avg i(vline) from={stop - 3 * period:.5g} to={stop:.5g}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def simulate(band, vctrl, period, duty, vdd, cycles=CYCLES, outputs=False, start=None):
    log = spice.run(deck(band, vctrl, period, duty, vdd, cycles, outputs), "dline_taps", start=start)
    wave = spice.read_wrdata(spice.corner()["dir"] / "dline_taps.dat")
    names = list(wave)
    t = wave[names[0]]
    keys = ("ref",) + TAPS + PHASES + (tuple(f"out_{p}" for p in PHASES) if outputs else ()) + ("refd", "fb")
    signals = dict(zip(keys, (wave[n] for n in names[1:])))
    if len(names) != 1 + len(keys) or len(signals) != len(keys):
        raise TapsError("wrdata file lacks some columns")
    return t, signals, -spice.meas(log, "idd")


def rises(t, v, level):
    edges = measure.crossings(t, v, level, "rise")
    if edges.size == 0:
        raise TapsError("a signal never rose")
    return edges


def spacings(phase_rises, period):
    """Rising-edge spacing errors from T/4 (s) for ph0->ph90, ph90->ph180, ph180->ph270,
    ph270->ph0, taken on the last ph0 edge that has a whole cycle after it."""
    ph0, ph90, ph180, ph270 = (np.asarray(e, dtype=float) for e in phase_rises)
    for edges in (ph0, ph90, ph180, ph270):
        if edges.size == 0:
            raise TapsError("a phase has no rising edge")
    if period <= 0:
        raise TapsError("period must be positive")
    candidates = [e for e in ph0[:-1] if (ph90 > e).any()]
    if not candidates:
        raise TapsError("no ph0 edge with a whole cycle after it")
    start = None
    for e in reversed(candidates):
        following = [edges[edges > e] for edges in (ph90, ph180, ph270)]
        if all(f.size for f in following) and (ph0 > e).any():
            start = e
            break
    if start is None:
        raise TapsError("no complete set of phase edges")
    chain = [start] + [edges[edges > start][0] for edges in (ph90, ph180, ph270)] + [ph0[ph0 > start][0]]
    gaps = np.diff(chain)
    if np.any(gaps <= 0) or abs(chain[-1] - chain[0] - period) > 0.25 * period:
        raise TapsError("phase edges out of order or not one period apart")
    return gaps - period / 4


def line_delay(t, signals, level):
    """Delay ref -> tap 8 of the last edge that crossed the line."""
    return float(line.edge_delays(t, signals["ref"], signals["tap1"], signals["tap8"], level)[-1])


def find_lock(band, period, duty, vdd, start_vctrl, start=None):
    """vctrl where D = T, by secant steps on the line frequency. START as in spice.run."""
    low, high = line.window_points(vdd, 2)
    points = []
    vctrl = start_vctrl
    for step in range(SEARCH_STEPS):
        t, signals, _ = simulate(band, vctrl, period, duty, vdd, cycles=5, start=start)
        delay = line_delay(t, signals, vdd / 2)
        points.append((vctrl, 1.0 / delay))
        print(f"search {step}: vctrl {vctrl:.4f} V gives D {delay * 1e12:.1f} ps", flush=True)
        if abs(delay - period) < 0.5e-12:
            return vctrl
        if len(points) == 1:
            step = (period - delay) / DELAY_GAIN
            vctrl += min(max(step, -FIRST_STEP_MAX), FIRST_STEP_MAX)
        else:
            (v0, f0), (v1, f1) = points[-2], points[-1]
            if f1 == f0:
                raise TapsError("line frequency does not move with vctrl")
            vctrl = v1 + (1.0 / period - f1) * (v1 - v0) / (f1 - f0)
        vctrl = min(max(vctrl, low - 0.05), high + 0.05)
    raise TapsError(f"no vctrl gives D = T within {SEARCH_STEPS} runs")


def main():
    corner = spice.corner()
    vdd = corner["vdd"]
    freq = float(os.environ.get("TAPS_FREQ_MHZ", "600")) * 1e6
    band = int(os.environ.get("TAPS_BAND", "1"))
    duty = float(os.environ.get("TAPS_DUTY", "0.5"))
    period = 1.0 / freq
    print(f"phases at {freq * 1e-6:.0f} MHz, band {band}, duty {duty:.2f}, corner {corner['name']}", flush=True)

    vctrl = find_lock(band, period, duty, vdd, float(os.environ.get("TAPS_VCTRL", 0.56 * vdd)))
    t, signals, idd = simulate(band, vctrl, period, duty, vdd)
    level = vdd / 2

    phase_rises = [rises(t, signals[p], level) for p in PHASES]
    errors = spacings(phase_rises, period)
    duties = [float(np.mean(measure.duty(t, signals[p], level)[-3:])) for p in PHASES]

    # set and reset delays of each combiner
    set_taps = ("tap8", "tap2", "tap4", "tap6")
    reset_taps = ("tap4", "tap6", "tap8", "tap2")
    for name, set_tap, reset_tap in zip(PHASES, set_taps, reset_taps):
        ph_rise = rises(t, signals[name], level)[-2]
        ph_fall = measure.crossings(t, signals[name], level, "fall")
        ph_fall = ph_fall[ph_fall > ph_rise][0]
        set_edge = rises(t, signals[set_tap], level)
        reset_edge = rises(t, signals[reset_tap], level)
        set_delay = ph_rise - set_edge[set_edge < ph_rise][-1]
        reset_delay = ph_fall - reset_edge[reset_edge < ph_fall][-1]
        print(f"{name}: set {set_delay * 1e12:.1f} ps, reset {reset_delay * 1e12:.1f} ps", flush=True)

    # stage delays on the last complete edge
    tap_rises = [rises(t, signals[tap], level) for tap in ("ref",) + TAPS]
    last = tap_rises[-1][-1]
    chain = [last]
    for edges in reversed(tap_rises[:-1]):
        chain.append(edges[edges < chain[-1]][-1])
    stages = -np.diff(chain)[::-1]
    print("stage delays (ps): " + " ".join(f"{s * 1e12:.1f}" for s in stages), flush=True)

    for name in ("ref", "tap1", "tap4", "tap8"):
        low = measure.crossings(t, signals[name], 0.2 * vdd, "rise")[-1]
        high = measure.crossings(t, signals[name], 0.8 * vdd, "rise")
        high = high[high > low][0]
        print(f"{name}: 20-80 % rise {1e12 * (high - low):.0f} ps", flush=True)

    refd = rises(t, signals["refd"], level)
    fb = rises(t, signals["fb"], level)
    offset = fb[-1] - refd[np.argmin(np.abs(refd - fb[-1]))]

    print(f"vctrl_v = {vctrl:.4f}")
    print(f"spacing_max_ps = {np.max(np.abs(errors)) * 1e12:.2f}")
    for name, err, d in zip(PHASES, errors, duties):
        print(f"{name}: spacing error to the next phase {err * 1e12:+.1f} ps, duty {100 * d:.2f} %")
    print(f"duty_min_pct = {100 * min(duties):.2f}")
    print(f"duty_max_pct = {100 * max(duties):.2f}")
    print(f"fb_refd_ps = {offset * 1e12:.2f}")
    print(f"line_ua = {idd * 1e6:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, measure.MeasureError, line.LineError, TapsError) as err:
        print(f"dline_taps failed: {err}", file=sys.stderr)
        sys.exit(1)
