#!/usr/bin/env python3
"""Trim code latch bench"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure
import spice
from qed import logic_pwl
from trim import code_pins, driver, edge_delays, sampling_load

PERIOD = 1 / 600e6
CYCLES = 40
SEED = 11
SKEW = 100e-12
START = 0.2e-9


def change_times(rng, changes):
    """Per change, the time of each of the six bits: a random point of the cycle plus a fixed bit skew."""
    skew = rng.uniform(-SKEW, SKEW, 6)
    times = []
    for j in range(changes):
        base = START + (2 * j + 3) * PERIOD + rng.uniform(0, PERIOD)
        times.append(base + skew)
    return np.array(times)


def excess(delays, low, high):
    """Largest distance of any delay outside [LOW, HIGH]; zero when all lie inside."""
    delays = np.asarray(delays, dtype=float)
    if delays.size == 0:
        raise measure.MeasureError("no delays to judge")
    if low > high:
        raise measure.MeasureError("window bounds are swapped")
    return float(max(0.0, np.max(delays - high), np.max(low - delays)))


def deck(c, times):
    vdd = c["vdd"]
    lines = ["trim latch bench", spice.includes(), f"VDD VDD 0 {vdd}", "VSS VSS 0 0",
             driver("clk", "clk_s", "in", vdd, PERIOD, delay=START)]

    # reference chains at the two codes
    for code in (31, 32):
        lines += [f"Xtrim{code} VDD VSS in t{code} {code_pins(code)} trim",
                  f"Xbuf{code} VDD VSS t{code} q{code} obuf", sampling_load(f"Cs{code}", f"q{code}")]

    # toggling chain, code 31 first
    for k in range(6):
        level = (31 >> k) & 1
        steps = [(0, level)]
        for j, row in enumerate(times):
            level = ((32 if j % 2 == 0 else 31) >> k) & 1
            steps.append((row[k], level))
        lines.append(logic_pwl(f"b{k}", f"b{k}", vdd, steps))
    lines += ["Xtrimx VDD VSS in tx b0 b1 b2 b3 b4 b5 trim",
              "Xbufx VDD VSS tx qx obuf", sampling_load("Csx", "qx")]

    stop = START + CYCLES * PERIOD
    lines += [".option method=trap", ".control", f"tran 2p {stop:.6g} 0 5p",
              "set wr_singlescale", "set wr_vecnames",
              "wrdata trimlatch.dat v(in) v(q31) v(q32) v(qx)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    c = spice.corner()
    vdd = c["vdd"]
    rng = np.random.default_rng(SEED)
    times = change_times(rng, (CYCLES - 6) // 2)
    print(f"trim latch bench at {c['name']}: code 31 <-> 32 every other cycle, bits skewed up to "
          f"{SKEW * 1e12:.0f} ps, seed {SEED}", flush=True)
    spice.run(deck(c, times), "trimlatch")
    wave = spice.read_wrdata(c["dir"] / "trimlatch.dat")
    t = wave["time"]
    worst = 0.0
    for edge in ("rise", "fall"):
        ref = {code: edge_delays(t, wave["v(in)"], wave[f"v(q{code})"], vdd / 2, edge)[2:] for code in (31, 32)}
        low = min(np.min(ref[31]), np.min(ref[32]))
        high = max(np.max(ref[31]), np.max(ref[32]))
        moved = edge_delays(t, wave["v(in)"], wave["v(qx)"], vdd / 2, edge)[2:]
        glitch = excess(moved, low, high)
        print(f"{edge} edges: codes' own delays {low * 1e12:.2f} to {high * 1e12:.2f} ps, toggling chain "
              f"{np.min(moved) * 1e12:.2f} to {np.max(moved) * 1e12:.2f} ps over {moved.size} edges", flush=True)
        worst = max(worst, glitch)
    print(f"glitch_ps = {worst * 1e12:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, measure.MeasureError) as err:
        print(f"trim latch bench failed: {err}", file=sys.stderr)
        sys.exit(1)
