#!/usr/bin/env python3
"""Logic bench table of the phase model's fitted blocks"""

import argparse
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import model  # noqa: E402
import phase  # noqa: E402
import spice  # noqa: E402

TABLE = ROOT / "tb" / "model_tt.txt"

# vctrl grid of the line and the pump, and the pump's phase errors
LINE_V = np.linspace(0.30, 0.90, 121)
PUMP_POINTS = 11
PUMP_ERRORS_S = np.linspace(-1000e-12, 1000e-12, 401)

# reference frequencies whose count and band the bench's cases type in
CASE_MHZ = (600.0, 450.0, 300.0)


def numbers(values, per_line=10):
    values = [f"{v:.6g}" for v in values]
    return "\n".join(" ".join(values[k:k + per_line]) for k in range(0, len(values), per_line))


def table_text(corner, ladder, node, detector, line_fit, pump, vdd):
    """The table: comment lines, then labelled groups of numbers in ns, V, pF and fC."""
    pump_v = np.linspace(ladder["low"], ladder["high"], PUMP_POINTS)
    lines = [
        f"# Written by model/logic_table.py from the {corner} block runs of the phase model (schematic).",
        "# The logic bench reads it in this order, so edit the generator, not the table.",
        "# ladder: V_lo, vpre, V_hi (V) and the supply; node: capacitance (pF) and preset tau (ns);",
        "# detector: tap 0 rise, cell rise, tap 0 fall, cell fall, flop clock (ns);",
        "# line: points, first vctrl, step (V), then tap 8 delay (ns) of bands 0 to 7;",
        "# pump: points, first vctrl, step (V), errors, first error, step (ns), then charge (fC),",
        "# one row of errors for each vctrl.",
        f"ladder {ladder['low']:.6g} {ladder['preset']:.6g} {ladder['high']:.6g} {vdd:.6g}",
        f"node {node(ladder['preset']) * 1e12:.6g} {node.preset_tau() * 1e9:.6g}",
        f"detector {detector.head_rise_s * 1e9:.6g} {detector.cell_rise_s * 1e9:.6g} "
        f"{detector.head_fall_s * 1e9:.6g} {detector.cell_fall_s * 1e9:.6g} {detector.clock_s * 1e9:.6g}",
        f"line {LINE_V.size} {LINE_V[0]:.6g} {LINE_V[1] - LINE_V[0]:.6g}",
    ]
    for band in model.BANDS:
        lines.append(numbers([line_fit(v, band) * 1e9 for v in LINE_V]))
    lines.append(f"pump {PUMP_POINTS} {pump_v[0]:.6g} {pump_v[1] - pump_v[0]:.6g} {PUMP_ERRORS_S.size} "
                 f"{PUMP_ERRORS_S[0] * 1e9:.6g} {(PUMP_ERRORS_S[1] - PUMP_ERRORS_S[0]) * 1e9:.6g}")
    for v in pump_v:
        lines.append(numbers([pump(e, v) * 1e15 for e in PUMP_ERRORS_S]))
    lines.append("end")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=TABLE)
    args = parser.parse_args()
    started = time.process_time()
    corner = spice.corner()
    vdd, folder = corner["vdd"], corner["dir"]
    print(f"logic table at {corner['name']}: {vdd} V, {corner['temp']} C", flush=True)
    ctrl = phase.Controller.from_rtl()

    # measure and fit the blocks as the model bench does
    node_rows, ladder = model.measure_vctrl_node(vdd, folder)
    node = model.NodeFit(node_rows)
    pump = model.PumpFit(model.measure_pump(vdd, ladder["preset"], folder))
    detector = model.measure_detector(vdd, folder, corner["name"])
    table, _ = model.measure_line(corner, folder)
    line_fit = model.LineFit(table)

    # print what the bench's cases expect from the model's own detector and table
    for mhz in CASE_MHZ:
        period = 1e-6 / mhz
        found, count = detector.count(period, ctrl.first_index)
        band = phase.band_pick(count, ctrl.thresholds) if found else None
        vctrl = line_fit.lock_point(band, period) if found else None
        print(f"{mhz:.0f} MHz: count {count if found else 'none'}, band {band}, lock point "
              + (f"{vctrl:.4f} V" if vctrl is not None else "outside the window"), flush=True)

    args.out.write_text(table_text(corner["name"], ladder, node, detector, line_fit, pump, vdd))
    print(f"wrote {args.out}", flush=True)
    print(f"cpu_min = {(time.process_time() - started + model.children_cpu_s()) / 60:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, phase.PhaseError, model.ModelBenchError) as err:
        print(f"logic table failed: {err}", file=sys.stderr)
        sys.exit(1)
