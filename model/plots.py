#!/usr/bin/env python3
"""flaquad plots for the datasheet."""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice  # noqa: E402


def tuning(table, out, title):
    """Lock frequency against vctrl, one curve a band."""
    rows = list(csv.DictReader(open(table)))
    if not rows:
        raise SystemExit(f"plots: {table} holds no rows")
    fig, ax = plt.subplots(figsize=(5.5, 3.6), dpi=110)
    for band in sorted({int(r["band"]) for r in rows}):
        pts = sorted((float(r["vctrl"]), float(r["f_mhz"])) for r in rows if int(r["band"]) == band)
        ax.plot(*zip(*pts), marker="o", ms=3, label=f"band {band}")
    ax.axhspan(300, 600, color="0.9", zorder=0)
    ax.set_xlabel("vctrl (V)")
    ax.set_ylabel("lock frequency 1/D (MHz)")
    ax.set_title(title, fontsize=9)
    ax.legend(fontsize=6, ncol=2)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)
    print(f"plots: wrote {out}")


def lock(wave_file, fref_mhz, vdd, out, title, origin="enable"):
    """vctrl and tap 8 minus reference against reference cycles from enable (rst_n rising),
    which ORIGIN names on the axis."""
    wave = spice.read_wrdata(wave_file)
    t = wave["time"]
    period = 1e-6 / fref_mhz
    ref = measure.crossings(t, wave["v(ref)"], vdd / 2, "rise")
    t_enable = measure.crossings(t, wave["v(rst_n)"], vdd / 2, "rise")[0]
    ref = ref[ref > t_enable]
    err = measure.pair_edges(ref, measure.crossings(t, wave["v(tap8)"], vdd / 2, "rise"), period)
    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(5.5, 4.2), dpi=110)
    top.plot((t - t_enable) / period, wave["v(vctrl)"], lw=0.8)
    top.set_ylabel("vctrl (V)")
    bottom.plot(np.arange(err.size), err * 1e12, ".", ms=2)
    bottom.axhspan(-40, 40, color="0.9", zorder=0)
    bottom.set_ylim(-300, 300)
    bottom.set_ylabel("tap 8 - ref (ps)")
    bottom.set_xlabel(f"reference cycles from {origin}")
    top.set_title(title, fontsize=9)
    for ax in (top, bottom):
        ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)
    print(f"plots: wrote {out}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    sub = parser.add_subparsers(dest="kind", required=True)
    p = sub.add_parser("tuning")
    p.add_argument("table")
    p.add_argument("out")
    p.add_argument("--title", default="line bench, schematic, tt")
    p = sub.add_parser("lock")
    p.add_argument("wave")
    p.add_argument("fref_mhz", type=float)
    p.add_argument("out")
    p.add_argument("--vdd", type=float, default=1.2)
    p.add_argument("--title", default="loop bench, schematic, tt")
    p.add_argument("--origin", default="enable")
    args = parser.parse_args()
    if args.kind == "tuning":
        tuning(args.table, args.out, args.title)
    else:
        lock(args.wave, args.fref_mhz, args.vdd, args.out, args.title, args.origin)


if __name__ == "__main__":
    main()
