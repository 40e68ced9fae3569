#!/usr/bin/env python3
"""Delay line band bench."""

import csv
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import measure  # noqa: E402
import spice  # noqa: E402

WINDOW = (0.45, 0.62)
BANDS = range(8)

# D falls steadily with vctrl, so every figure comes from the window ends; the middle point
# shows the bend of the tuning curve in the plot.
POINTS = 3

# Typical-corner guess of D at the window bottom, band 0 to 7 (ns), and of D across the window
# relative to it. Only band 0's first reference period comes from them; every later run is sized
# from what the run before it measured, so any corner header runs without a guess of its own.
D_GUESS_NS = (1.71, 2.36, 3.07, 3.74, 4.50, 5.10, 5.80, 6.40)
SHAPE_GUESS = (1.0, 0.71, 0.60)

# Drive the line a little slower than its lock frequency so that every period holds one edge pair.
PERIOD_MARGIN = 1.25

# A point whose edge never reached tap 8 is run again at this many times its period, because
# its delay exceeds the 2.1 periods that a run holds after the first edge enters.
LOST_STRETCH = 3.0
RERUNS = 4

# The pin's driver as the condition of use states it: a copy of the stage's restoring inverter
# (6/3 um) on flaquad's supply, here fed from a kit-size inverter.
REF_DRIVER = """xbp1 refb srcr VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xbn1 refb srcr VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xbp2 ref refb VDD VDD sg13_lv_pmos w=6u l=0.13u ng=1 m=1
xbn2 ref refb VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1"""

# What the analog top hangs on the pin besides dline: lockdet's two inputs and ref_in's
REF_LOADS = """xlrp lr ref VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xlrn lr ref VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xlcp lc ref VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xlcn lc ref VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xwlc lc VSS cparasitic C=2f
xrip ri ref VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
xrin ri ref VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
xwlr lr VSS cparasitic C=2f
xwri ri VSS cparasitic C=2f"""


class LineError(RuntimeError):
    pass


def window_points(vdd, points=POINTS):
    """vctrl values from V_lo to V_hi."""
    if points < 2:
        raise LineError("need two vctrl points or more")
    return list(np.linspace(WINDOW[0] * vdd, WINDOW[1] * vdd, points))


def edge_delays(t, ref, tap1, tap8, level):
    """Delay ref -> tap 8 for every rising edge that crossed the whole line.

    The j-th rising edge of tap 1 and the j-th of tap 8 are the same edge, and its reference edge is
    the last one before it reaches tap 1, so the pairing holds even when D exceeds the period.
    """
    ref_rise = measure.crossings(t, ref, level, "rise")
    tap1_rise = measure.crossings(t, tap1, level, "rise")
    tap8_rise = measure.crossings(t, tap8, level, "rise")
    if tap8_rise.size == 0 or tap1_rise.size < tap8_rise.size:
        raise LineError("no rising edge crossed the line")
    delays = []
    for first, last in zip(tap1_rise, tap8_rise):
        earlier = ref_rise[ref_rise < first]
        if earlier.size == 0:
            raise LineError(f"tap 1 rose at {first:.4g} s before any reference edge")
        if last <= first:
            raise LineError("tap 8 rose before tap 1 on the same edge")
        delays.append(last - earlier[-1])
    return np.array(delays)


def band_ranges(table):
    """{band: (f_low, f_high)} from rows (band, vctrl, delay_s); each band spans its window."""
    ranges = {}
    for band in sorted({row[0] for row in table}):
        freqs = [1.0 / d for b, _, d in table if b == band]
        if any(not np.isfinite(f) or f <= 0 for f in freqs):
            raise LineError(f"band {band} holds a delay that is not positive")
        if len(freqs) < 2:
            raise LineError(f"band {band} has fewer than two vctrl points")
        ranges[band] = (min(freqs), max(freqs))
    if not ranges:
        raise LineError("empty band table")
    return ranges


def overlap_pct(ranges):
    """Least overlap of adjacent bands, as a share of the faster band's lowest frequency (%).

    Band b is the faster of the pair (b, b+1); a gap gives a negative value.
    """
    bands = sorted(ranges)
    if len(bands) < 2:
        raise LineError("overlap needs two bands or more")
    if bands != list(range(bands[0], bands[0] + len(bands))):
        raise LineError(f"bands {bands} are not consecutive")
    shares = []
    for fast, slow in zip(bands[:-1], bands[1:]):
        fast_low = ranges[fast][0]
        slow_high = ranges[slow][1]
        shares.append(100.0 * (slow_high - fast_low) / fast_low)
    return min(shares)


def read_band_table(path):
    """Rows (band, vctrl, delay_s) from a band table with columns band, vctrl, delay_ps."""
    path = Path(path)
    if not path.exists():
        raise LineError(f"no band table {path}")
    rows = []
    with open(path, newline="") as f:
        reader = csv.DictReader(f)
        missing = {"band", "vctrl", "delay_ps"} - set(reader.fieldnames or ())
        if missing:
            raise LineError(f"band table {path} lacks {sorted(missing)}")
        for line_no, row in enumerate(reader, start=2):
            try:
                rows.append((int(row["band"]), float(row["vctrl"]), float(row["delay_ps"]) * 1e-12))
            except (TypeError, ValueError):
                raise LineError(f"band table {path}, line {line_no}: unreadable row") from None
    if not rows:
        raise LineError(f"band table {path} is empty")
    return rows


def span(ranges):
    """Lowest and highest frequency that some band reaches."""
    return min(r[0] for r in ranges.values()), max(r[1] for r in ranges.values())


def deck(band, points, vdd):
    """One transient per vctrl point, each with its own reference period."""
    bits = [(band >> i) & 1 for i in range(3)]
    first_period = points[0][1]
    lines = [
        f"line bench band {band}",
        spice.includes(["dline.sp"]),
        "",
        "* supply and static controls",
        f"vdd VDD 0 {vdd}",
        f"vline VDDL 0 {vdd}",
        "vss VSS 0 0",
        f"vctrl vctrl 0 {points[0][0]:.4f}",
        f"vrun run 0 {vdd}",
    ]
    lines += [f"vb{i} b{i} 0 {vdd * bits[i]}" for i in range(3)]
    lines += [
        "",
        "* reference: 40 ps pulse through 50 ohm and a kit inverter, high first so that start",
        "* takes run on the first falling edge and the next rising edge enters the line. The pin",
        "* is driven by a copy of the stage's restoring inverter, as its condition of use says.",
        f"vsrc src 0 pulse({vdd} 0 0.2n 40p 40p {first_period / 2 - 40e-12:.5g} {first_period:.5g})",
        "rsrc src srcr 50",
        REF_DRIVER,
        "",
        "xdut VDDL VSS ref run vctrl b0 b1 b2 en_pfd refd fb tap3 tap5 tap8 ph0 ph90 ph180 ph270 dline",
        "",
        "* lockdet inputs on taps 3, 5, 8; pfd inputs on refd, fb; trim inputs on the phases",
        REF_LOADS,
    ]
    for tap in ("tap3", "tap5", "tap8"):
        lines += [f"xlp_{tap} l_{tap} {tap} VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1",
                  f"xln_{tap} l_{tap} {tap} VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1",
                  f"xwl_{tap} l_{tap} VSS cparasitic C=2f"]
    for node in ("refd", "fb"):
        lines += [f"xpp_{node} p_{node} {node} VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1",
                  f"xpn_{node} p_{node} {node} VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1",
                  f"xwp_{node} p_{node} VSS cparasitic C=2f"]
    for node in ("ph0", "ph90", "ph180", "ph270"):
        lines += [f"xtp_{node} t_{node} {node} VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 m=1",
                  f"xtn_{node} t_{node} {node} VSS VSS sg13_lv_nmos w=1.35u l=0.13u ng=1 m=1",
                  f"xwt_{node} t_{node} VSS cparasitic C=2f"]

    # each point: set vctrl and the period, run, dump ref, tap 1, tap 8
    lines += ["", ".save v(ref) v(xdut.tap1) v(tap8) i(vline)"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    for k, (vc, period) in enumerate(points):
        stop = 0.2e-9 + 2.6 * period
        lines += [
            f"alter vctrl dc = {vc:.4f}",
            f"alter @vsrc[pulse] = [ {vdd} 0 0.2n 40p 40p {period / 2 - 40e-12:.5g} {period:.5g} ]",
            f"tran {period / 100:.4g} {stop:.5g}",
            f"wrdata line_b{band}_p{k}.dat v(ref) v(xdut.tap1) v(tap8)",
            f"meas tran idd_{k} avg i(vline) from={stop - period:.5g} to={stop:.5g}",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run_band(band, vdd, folder, periods, start=None):
    """Run one band at the reference PERIODS (s), one per vctrl point; return rows (vctrl, delay_s,
    idd_a, period_s, edges) over the window. A point whose edge never crossed the line gets a NaN
    delay and no edges. START as in spice.run."""
    points = list(zip(window_points(vdd), periods))
    log = spice.run(deck(band, points, vdd), f"line_b{band}", start=start)
    rows = []
    for k, (vc, period) in enumerate(points):
        wave = spice.read_wrdata(folder / f"line_b{band}_p{k}.dat")
        names = list(wave)
        t = wave[names[0]]
        idd = -spice.meas(log, f"idd_{k}")
        if measure.crossings(t, wave[names[3]], vdd / 2, "rise").size == 0:
            rows.append((vc, np.nan, idd, period, 0))
            continue
        delays = edge_delays(t, wave[names[1]], wave[names[2]], wave[names[3]], vdd / 2)
        rows.append((vc, float(delays[-1]), idd, period, delays.size))
    return rows


def settled(rows):
    """True when every point carried two edges at a period near its delay."""
    return all(edges >= 2 and 0.9 < period / delay < 2.0 for _, delay, _, period, edges in rows)


def next_periods(rows):
    """Reference periods for a rerun: each point's measured delay with the margin, or a lost
    point's period stretched."""
    return [LOST_STRETCH * period if edges == 0 else PERIOD_MARGIN * delay
            for _, delay, _, period, edges in rows]


def measure_band(band, vdd, folder, guess, start=None):
    """Rows over the window for one band; GUESS holds D for each vctrl point (s)."""
    rows = run_band(band, vdd, folder, [PERIOD_MARGIN * d for d in guess], start)

    # rerun at the measured delays until every point holds a steady edge pair
    for _ in range(RERUNS):
        if settled(rows):
            return rows
        lost = sum(1 for row in rows if row[4] == 0)
        print(f"band {band}: reference period off the lock point"
              + (f", {lost} points lost their edge" if lost else "") + ", running again", flush=True)
        rows = run_band(band, vdd, folder, next_periods(rows), start)
    if not settled(rows):
        raise LineError(f"band {band}: no steady edge pair after {RERUNS} reruns")
    return rows


def main():
    corner = spice.corner()
    vdd = corner["vdd"]
    folder = corner["dir"]
    print(f"line bench at {corner['name']}: {vdd} V, {corner['temp']} C", flush=True)

    table = []
    guess = [D_GUESS_NS[0] * 1e-9 * shape for shape in SHAPE_GUESS]

    # band 0's first operating point starts every later one
    start = {}
    for band in BANDS:
        rows = measure_band(band, vdd, folder, guess, start)
        if band + 1 in BANDS:
            step = D_GUESS_NS[band + 1] / D_GUESS_NS[band]
            guess = [row[1] * step for row in rows]
        for vc, delay, idd, _, _ in rows:
            table.append((band, vc, delay, idd))
        low, high = 1e-6 / rows[0][1], 1e-6 / rows[-1][1]
        print(f"band {band}: {low:.0f} to {high:.0f} MHz over {rows[0][0]:.3f} to {rows[-1][0]:.3f} V", flush=True)

    with open(folder / "line_bands.csv", "w", newline="") as f:
        out = csv.writer(f)
        out.writerow(["band", "vctrl", "delay_ps", "f_mhz", "idd_ua"])
        for band, vc, delay, idd in table:
            out.writerow([band, f"{vc:.4f}", f"{delay * 1e12:.2f}", f"{1e-6 / delay:.2f}", f"{idd * 1e6:.1f}"])

    ranges = band_ranges([(b, vc, d) for b, vc, d, _ in table])
    f_low, f_high = span(ranges)
    print(f"fmin_mhz = {f_low * 1e-6:.2f}")
    print(f"fmax_mhz = {f_high * 1e-6:.2f}")
    print(f"overlap_pct = {overlap_pct(ranges):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, measure.MeasureError, LineError) as err:
        print(f"line bench failed: {err}", file=sys.stderr)
        sys.exit(1)
