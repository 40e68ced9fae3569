#!/usr/bin/env python3
"""Output duty at 600 MHz for reference duties of 40 and 60 %."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import measure  # noqa: E402
import spice  # noqa: E402
import line  # noqa: E402
import dline_taps  # noqa: E402

FREQ = 600e6
DUTIES = (0.4, 0.6)

# Band that the controller's threshold table picks at 600 MHz from the detector count at each corner
BAND = {"tt": 2, "slow": 0, "fast": 4}

# vctrl at which that band holds 600 MHz in the line bench (V); the search starts there
START_VCTRL = {"tt": 0.623, "slow": 0.661, "fast": 0.624}


def output_duties(t, signals, level):
    """Mean duty of each buffered phase over its last three whole periods."""
    return [float(np.mean(measure.duty(t, signals[f"out_{p}"], level)[-3:])) for p in dline_taps.PHASES]


def main():
    corner = spice.corner()
    vdd = corner["vdd"]
    band = BAND[corner["name"]]
    period = 1.0 / FREQ
    everything = []
    vctrl = START_VCTRL.get(corner["name"], 0.535 * vdd)

    # operating points of the first search run and the first output run, reused by the later ones
    search, outputs = {}, {}
    for ref_duty in DUTIES:
        print(f"duty: reference duty {100 * ref_duty:.0f} %, band {band}, corner {corner['name']}", flush=True)
        vctrl = dline_taps.find_lock(band, period, ref_duty, vdd, vctrl, search)
        t, signals, _ = dline_taps.simulate(band, vctrl, period, ref_duty, vdd, outputs=True, start=outputs)
        found = output_duties(t, signals, vdd / 2)
        print("  out0, out90, out180, out270 duty (%): " + ", ".join(f"{100 * d:.2f}" for d in found), flush=True)
        everything += found
    print(f"min_pct = {100 * min(everything):.2f}")
    print(f"max_pct = {100 * max(everything):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, measure.MeasureError, line.LineError, dline_taps.TapsError) as err:
        print(f"duty failed: {err}", file=sys.stderr)
        sys.exit(1)
