#!/usr/bin/env python3
"""Trim reach bench"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import measure
import spice

PERIOD = 1 / 600e6
CYCLES = 9
CODES = (0, 32, 63)
# the code register loads on the second falling edge, so the first three cycles are left out
SKIP = 3


def driver(name, src, out, vdd, period, delay=0.0, edge=40e-12):
    """Pulse source with real edges through two kit inverters."""
    half = period / 2 - edge
    return "\n".join([
        f"V{name} {name}_src 0 pulse(0 {vdd} {delay:.6g} {edge:.3g} {edge:.3g} {half:.6g} {period:.6g})",
        f"X{name}1p {name}_b {src} VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1",
        f"X{name}1n {name}_b {src} VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1",
        f"X{name}2p {out} {name}_b VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 m=1",
        f"X{name}2n {out} {name}_b VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 m=1",
        f"R{name}s {name}_src {src} 50",
        f"C{name}s {src} 0 2f",
    ])


def sampling_load(name, node):
    """The ADC sampling switch seen as 150 fF of cmim."""
    return f"X{name} {node} VSS cap_cmim w=9.9u l=9.9u m=1"


def code_pins(code):
    return " ".join("VDD" if (code >> k) & 1 else "VSS" for k in range(6))


def edge_delays(t, v_in, v_out, level, edge="rise", out_edge=None):
    """Delay from each input edge to the first output edge after it (same sense unless out_edge)."""
    out_edge = out_edge or edge
    starts = measure.crossings(t, v_in, level, edge)
    ends = measure.crossings(t, v_out, level, out_edge)
    if starts.size == 0 or ends.size == 0:
        raise measure.MeasureError("no edges to pair")
    delays = []
    for s in starts:
        later = ends[ends > s]
        if later.size == 0:
            break
        delays.append(later[0] - s)
    if not delays:
        raise measure.MeasureError("no output edge follows an input edge")
    return np.array(delays)


def transition_times(t, v, low, high, edge="rise"):
    """10-90 style transition time of each whole edge, from the LOW and HIGH level crossings."""
    if not low < high:
        raise measure.MeasureError("low level must lie below high level")
    first, second = (low, high) if edge == "rise" else (high, low)
    starts = measure.crossings(t, v, first, edge)
    ends = measure.crossings(t, v, second, edge)
    times = []
    for s in starts:
        later = ends[ends > s]
        if later.size:
            times.append(later[0] - s)
    if not times:
        raise measure.MeasureError(f"no whole {edge} edge")
    return np.array(times)


def reach(d0, d32, d63):
    """Smaller of the two delay changes about the middle code, all in seconds."""
    values = np.array([d0, d32, d63], dtype=float)
    if not np.all(np.isfinite(values)):
        raise measure.MeasureError("a code delay is missing")
    return min(abs(d0 - d32), abs(d63 - d32))


def deck(c):
    vdd = c["vdd"]
    lines = [
        "trim reach bench",
        spice.includes(),
        f"VDD VDD 0 {vdd}",
        "VSS VSS 0 0",
        driver("clk", "clk_s", "in", vdd, PERIOD, delay=0.2e-9),
    ]
    # the middle-code chain gets its own supplies, so each block's power can be read
    for code in CODES:
        supply_trim, supply_buf = ("vdd_trim", "vdd_buf") if code == 32 else ("VDD", "VDD")
        lines += [
            f"Xtrim{code} {supply_trim} VSS in t{code} {code_pins(code)} VDD trim",
            f"Xbuf{code} {supply_buf} VSS t{code} q{code} obuf",
            sampling_load(f"Cs{code}", f"q{code}"),
        ]
    lines += [f"Vtrim vdd_trim 0 {vdd}", f"Vbuf vdd_buf 0 {vdd}"]
    stop = CYCLES * PERIOD + 0.2e-9
    start = SKIP * PERIOD + 0.2e-9
    lines += [
        ".option method=trap",
        ".control",
        f"tran {PERIOD / 200:.4g} {stop:.6g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata trim.dat v(in) " + " ".join(f"v(q{code})" for code in CODES),
        f"meas tran i_trim avg i(Vtrim) from={start:.6g} to={stop:.6g}",
        f"meas tran i_buf avg i(Vbuf) from={start:.6g} to={stop:.6g}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def code_delay(wave, code, vdd, skip=SKIP):
    """Mean in -> q delay of the rising edge for one code, after SKIP start-up cycles."""
    d = edge_delays(wave["time"], wave["v(in)"], wave[f"v(q{code})"], vdd / 2, "rise")
    if d.size <= skip:
        raise measure.MeasureError(f"too few edges for code {code}")
    return float(np.mean(d[skip:]))


def main():
    c = spice.corner()
    print(f"trim bench at {c['name']}, 600 MHz, codes {CODES}", flush=True)
    log = spice.run(deck(c), "trim")
    wave = spice.read_wrdata(c["dir"] / "trim.dat")
    delays = {code: code_delay(wave, code, c["vdd"]) for code in CODES}
    for code in CODES:
        print(f"code {code}: delay {delays[code] * 1e12:.2f} ps", flush=True)
    q = wave["v(q32)"]
    rise = transition_times(wave["time"], q, 0.1 * c["vdd"], 0.9 * c["vdd"], "rise")[SKIP:].mean()
    fall = transition_times(wave["time"], q, 0.1 * c["vdd"], 0.9 * c["vdd"], "fall")[SKIP:].mean()
    high = np.mean(measure.duty(wave["time"], q, c["vdd"] / 2)[SKIP:]) * PERIOD - PERIOD / 2
    print(f"obuf into 150 fF, code 32: rise {rise * 1e12:.1f} ps, fall {fall * 1e12:.1f} ps (10-90 %), "
          f"high time {high * 1e12:+.1f} ps from T/2", flush=True)
    lsb = abs(delays[63] - delays[0]) / 63
    print(f"mean step {lsb * 1e12:.3f} ps per code", flush=True)
    vdd = c["vdd"]
    print(f"power at code 32, 600 MHz: trim {-spice.meas(log, 'i_trim') * vdd * 1e3:.3f} mW, "
          f"obuf into 150 fF {-spice.meas(log, 'i_buf') * vdd * 1e3:.3f} mW", flush=True)
    print(f"reach_ps = {reach(delays[0], delays[32], delays[63]) * 1e12:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, measure.MeasureError) as err:
        print(f"trim bench failed: {err}", file=sys.stderr)
        sys.exit(1)
