#!/usr/bin/env python3
"""PFD reset width and dead zone, loaded by the charge pump."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import spice  # noqa: E402

PERIOD_NS = 1 / 0.6
EDGE_PS = 40
# fb minus ref per cycle, in ps; zero cycles between the steps let the pfd settle
DELTAS_PS = [0, 0, 0, 2, 0, -2, 0, 3, 0, -3, 0, 5, 0, -5, 0, 10, 0, -10, 0, 20, 0, -20, 0, 50, 0, -50, 0]
FIRST_NS = 2.0
GRID_S = 0.1e-12


def time_high(t, v, level, start, stop):
    """Time that V spends above LEVEL between START and STOP, on a fine linear grid."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size < 2 or t.shape != v.shape or not np.all(np.isfinite(v)):
        raise ValueError("waveform is missing or garbled")
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError("window lies outside the waveform")
    grid = np.arange(start, stop, GRID_S)
    return float(np.count_nonzero(np.interp(grid, t, v) > level) * GRID_S)


def overlap_time(t, a, b, level, start, stop):
    """Time that A and B are both above LEVEL between START and STOP."""
    t = np.asarray(t, dtype=float)
    a = np.asarray(a, dtype=float)
    b = np.asarray(b, dtype=float)
    if t.size < 2 or a.shape != t.shape or b.shape != t.shape:
        raise ValueError("waveforms are missing or garbled")
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError("window lies outside the waveform")
    grid = np.arange(start, stop, GRID_S)
    both = (np.interp(grid, t, a) > level) & (np.interp(grid, t, b) > level)
    return float(np.count_nonzero(both) * GRID_S)


def dead_zone(deltas, nets, offset=0.0):
    """Largest |delta| whose net output (up width minus down width, less its value OFFSET at
    zero phase error) has the wrong sign or less than half the input; 0 when every nonzero
    delta responds."""
    deltas = np.asarray(deltas, dtype=float)
    nets = np.asarray(nets, dtype=float)
    if deltas.size == 0 or deltas.shape != nets.shape or not np.all(np.isfinite(nets)):
        raise ValueError("need one net width per phase step")
    nets = nets - offset
    steps = deltas != 0
    if not np.any(steps):
        raise ValueError("no nonzero phase step to judge")
    # fb late (delta > 0) must give more up than down
    bad = steps & (nets * deltas < 0.5 * deltas ** 2)
    return float(np.max(np.abs(deltas[bad]))) if np.any(bad) else 0.0


def ref_edges():
    return [FIRST_NS + k * PERIOD_NS for k in range(len(DELTAS_PS))]


def pwl(edges_ns, vdd, high_ns):
    """Clock with rising edges at EDGES_NS, high for HIGH_NS, 40 ps edges."""
    e = EDGE_PS * 1e-3
    points = ["0 0"]
    for r in edges_ns:
        points += [f"{r:.5f}n 0", f"{r + e:.5f}n {vdd}", f"{r + high_ns:.5f}n {vdd}", f"{r + high_ns + e:.5f}n 0"]
    return "pwl(" + " ".join(points) + ")"


def deck(vdd):
    refs = ref_edges()
    fbs = [r + d * 1e-3 for r, d in zip(refs, DELTAS_PS)]
    stop = refs[-1] + PERIOD_NS
    half = PERIOD_NS / 2
    return "\n".join([
        "pfd reset width and dead zone",
        spice.includes(),
        f"vdd vdd 0 {vdd}",
        f"vref r0 0 {pwl(refs, vdd, half)}",
        f"vfb f0 0 {pwl(fbs, vdd, half)}",
        "rref r0 ref 50",
        "rfb f0 fb 50",
        "cref ref 0 5f",
        "cfb fb 0 5f",
        f"ven en 0 pwl(0 0 0.5n 0 0.54n {vdd})",
        "xpfd vdd 0 ref fb en up upb dn dnb pfd",
        "xbias vdd 0 en ibcp ibamp bias",
        "xdummy ibamp ibamp vdd vdd sg13_lv_pmos w=8u l=1u ng=1 m=1",
        "vpr preset 0 0",
        f"vpre vpre 0 {0.535 * vdd:.4f}",
        "xcp vdd 0 up upb dn dnb ibcp preset vpre vctrl cp",
        f"vc vctrl 0 {0.535 * vdd:.4f}",
        f".tran 1p {stop:.4f}n",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "wrdata pfd.dat v(ref) v(fb) v(up) v(dn)",
        ".endc",
        ".end",
    ]) + "\n"


def main():
    c = spice.corner()
    vdd = c["vdd"]
    print(f"pfd: corner {c['name']}, {len(DELTAS_PS)} cycles at 600 MHz", flush=True)
    spice.run(deck(vdd), "pfd")
    w = spice.read_wrdata(Path(c["dir"]) / "pfd.dat")
    t = w["time"]
    level = vdd / 2

    overlaps, offsets, deltas, nets = [], [], [], []
    for r, d in zip(ref_edges(), DELTAS_PS):
        start = (r - PERIOD_NS / 4) * 1e-9
        stop = (r + 3 * PERIOD_NS / 4) * 1e-9
        up = time_high(t, w["v(up)"], level, start, stop)
        dn = time_high(t, w["v(dn)"], level, start, stop)
        if d == 0:
            overlaps.append(overlap_time(t, w["v(up)"], w["v(dn)"], level, start, stop))
            offsets.append((up - dn) * 1e12)
        else:
            deltas.append(d)
            nets.append((up - dn) * 1e12)
            print(f"step {d:+d} ps: up {up * 1e12:.1f} ps, down {dn * 1e12:.1f} ps", flush=True)

    # skip the first zero cycles while en settles
    reset = float(np.mean(overlaps[2:])) * 1e12
    if not np.isfinite(reset) or reset <= 0:
        raise ValueError("no overlap of up and down at zero phase error")
    peak = min(np.max(w["v(up)"]), np.max(w["v(dn)"]))
    print(f"lowest output peak: {peak:.3f} V", flush=True)
    offset = float(np.mean(offsets[2:]))
    print(f"up minus down width at zero phase error: {offset:.2f} ps", flush=True)
    zone = dead_zone(deltas, nets, offset)
    print(f"reset_ps = {reset:.1f}")
    print(f"dead_zone_ps = {zone:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, ValueError) as err:
        print(f"pfd bench failed: {err}", file=sys.stderr)
        sys.exit(1)
