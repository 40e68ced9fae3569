#!/usr/bin/env python3
"""Charge pump currents across the control window."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import spice  # noqa: E402

WINDOW = (0.45, 0.49, 0.535, 0.58, 0.62)
PRESET = 2
SETTLE_NS = 300


def mismatch(i_up, i_dn):
    """Worst |I_up - I_dn| over their mean, in percent, and the mean current in uA.

    Both currents are magnitudes in amperes, one value per vctrl point."""
    i_up = np.asarray(i_up, dtype=float)
    i_dn = np.asarray(i_dn, dtype=float)
    if i_up.size == 0 or i_up.shape != i_dn.shape:
        raise ValueError("need one up and one down current per point")
    if not (np.all(np.isfinite(i_up)) and np.all(np.isfinite(i_dn))):
        raise ValueError("a current is missing")
    if np.any(i_up <= 0) or np.any(i_dn <= 0):
        raise ValueError("pump currents must be positive magnitudes")
    mean = (i_up + i_dn) / 2
    worst = float(np.max(np.abs(i_up - i_dn) / mean) * 100)
    return worst, float(np.mean(mean) * 1e6)


def deck(vdd, points):
    """Hold vctrl at each point: idle, then up alone, then down alone."""
    seg = SETTLE_NS
    stop = 3 * seg
    edge = 0.05

    def wave(high_from, high_to):
        return (f"pwl(0 0 {high_from}n 0 {high_from + edge}n {vdd} "
                f"{high_to}n {vdd} {high_to + edge}n 0)")

    lines = [
        "cp currents across the window",
        spice.includes(),
        f"vdd vdd 0 {vdd}",
        "ven en 0 pwl(0 0 10n 0 20n {vdd})".format(vdd=vdd),
        "xbias vdd 0 en ibcp ibamp bias",
        "xdummy ibamp ibamp vdd vdd sg13_lv_pmos w=8u l=1u ng=1 m=1",
        f"vup up0 0 {wave(seg, 2 * seg)}",
        f"vupb upb0 0 pwl(0 {vdd} {seg}n {vdd} {seg + edge}n 0 {2 * seg}n 0 {2 * seg + edge}n {vdd})",
        f"vdn dn0 0 {wave(2 * seg, 3 * seg + 10)}",
        f"vdnb dnb0 0 pwl(0 {vdd} {2 * seg}n {vdd} {2 * seg + edge}n 0)",
        "rup up0 up 50", "rupb upb0 upb 50", "rdn dn0 dn 50", "rdnb dnb0 dnb 50",
        "vpr preset 0 0",
        f"vpre vpre 0 {WINDOW[PRESET] * vdd:.4f}",
        "xcp vdd 0 up upb dn dnb ibcp preset vpre vctrl cp",
        f"vc vctrl 0 dc {points[0]:.4f}",
        "",
        "* the line's control branch on its own supply, for the current that the pump follows",
        f"vdl vdl 0 {vdd}",
        "xdl vdl 0 vctrl vn vp dl_ctrl",
        f".tran 0.5n {stop}n",
        ".control",
        "set num_threads=1",
    ]
    for k, v in enumerate(points):
        lines += [
            f"alter vc dc = {v:.4f}",
            "run",
            f"meas tran iup{k} avg i(vc) from={2 * seg - 100}n to={2 * seg}n",
            f"meas tran idn{k} avg i(vc) from={3 * seg - 100}n to={3 * seg}n",
            f"meas tran iidle{k} avg i(vc) from={seg - 100}n to={seg}n",
            f"meas tran isup{k} avg i(vdd) from={seg - 100}n to={seg}n",
            f"meas tran iline{k} avg i(vdl) from={seg - 100}n to={seg}n",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    c = spice.corner()
    vdd = c["vdd"]
    points = [share * vdd for share in WINDOW]
    print(f"cp: corner {c['name']}, vctrl at {', '.join(f'{p:.3f}' for p in points)} V", flush=True)
    log = spice.run(deck(vdd, points), "cp")

    # i(vc) is positive into the source, so up current shows as positive
    i_up = [spice.meas(log, f"iup{k}") for k in range(len(points))]
    i_dn = [-spice.meas(log, f"idn{k}") for k in range(len(points))]
    i_line = [-spice.meas(log, f"iline{k}") for k in range(len(points))]
    pump = (np.array(i_up) + np.array(i_dn)) / 2

    # each current against its value at vpre
    for v, up, dn, i, line in zip(points, i_up, i_dn, pump, i_line):
        print(f"vctrl {v:.3f} V: up {up * 1e6:.3f} uA, down {dn * 1e6:.3f} uA, pump {i * 1e6:.2f} uA, "
              f"{i / pump[PRESET]:.2f} of its value at vpre against {line / i_line[PRESET]:.2f} for the line's "
              "control branch", flush=True)
    supply = -spice.meas(log, "isup0")
    print(f"bias and pump supply current, idle: {supply * 1e6:.1f} uA", flush=True)

    worst, mean = mismatch(i_up, i_dn)
    print(f"mismatch_pct = {worst:.3f}")
    print(f"icp_ua = {mean:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, ValueError) as err:
        print(f"cp bench failed: {err}", file=sys.stderr)
        sys.exit(1)
