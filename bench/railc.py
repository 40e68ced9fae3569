#!/usr/bin/env python3
"""Rail comparator bench"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure
import spice
from trim import driver

CLK_PERIOD = 8 / 600e6
DECISIONS = 4
HI, LO = 0.62, 0.45
STEP = 0.010


def levels(vdd):
    """vctrl levels and the expected (hi, lo) for each."""
    return [
        (HI * vdd + STEP, 1, 0),
        (HI * vdd - STEP, 0, 0),
        (LO * vdd + STEP, 0, 0),
        (LO * vdd - STEP, 0, 1),
    ]


def logic_levels(t, v, times, vdd):
    """Logic value of V at each of TIMES: 1, 0, or -1 where it sits between 20 % and 80 % of VDD."""
    t = np.asarray(t, dtype=float)
    times = np.asarray(times, dtype=float)
    if times.size == 0:
        raise measure.MeasureError("no sample times")
    if times.min() < t[0] or times.max() > t[-1]:
        raise measure.MeasureError("sample time outside the run")
    values = np.interp(times, t, np.asarray(v, dtype=float))
    out = np.full(values.shape, -1)
    out[values > 0.8 * vdd] = 1
    out[values < 0.2 * vdd] = 0
    return out


def count_errors(got, expected):
    """Decisions that differ from the expected ones; an undecided output (-1) counts as wrong."""
    got = np.asarray(got)
    expected = np.asarray(expected)
    if got.shape != expected.shape or got.size == 0:
        raise measure.MeasureError("decision and expectation lists differ in length")
    return int(np.count_nonzero(got != expected))


def deck(c):
    vdd = c["vdd"]
    hold = DECISIONS * CLK_PERIOD
    t0 = 1e-9
    pwl = []
    for k, (v, _, _) in enumerate(levels(vdd)):
        start = t0 + k * hold
        pwl += [f"{start + 0.1e-9:.6g} {v:.6f}", f"{start + hold - 0.1e-9:.6g} {v:.6f}"]
    stop = t0 + len(levels(vdd)) * hold + CLK_PERIOD
    lines = [
        "railc bench",
        spice.includes(["railc.sp"]),
        f"VDD VDD 0 {vdd}",
        "VSS VSS 0 0",
        driver("clk", "clk_s", "clk", vdd, CLK_PERIOD, delay=t0 + 0.75 * CLK_PERIOD),
        f"Vctl vctl_src 0 pwl(0 {levels(vdd)[0][0]:.6f} {' '.join(pwl)})",
        "Rctl vctl_src vctrl 1k",
        "XCf vctrl VSS cap_cmim w=25.8e-6 l=25.8e-6 m=1",
        f"Vrail vdd_rail 0 {vdd}",
        "Xrail vdd_rail VSS vctrl clk hi lo vpre railc",
        "XChi hi VSS cparasitic C=5f",
        "XClo lo VSS cparasitic C=5f",
        ".option method=trap",
        ".control",
        f"tran {CLK_PERIOD / 50:.4g} {stop:.6g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata railc.dat v(clk) v(hi) v(lo) v(vctrl)",
        f"meas tran i_ladder avg i(Vrail) from={t0 + 1.3 * CLK_PERIOD:.6g} to={t0 + 1.7 * CLK_PERIOD:.6g}",
        f"meas tran i_rail avg i(Vrail) from={t0:.6g} to={t0 + 4 * CLK_PERIOD:.6g}",
        f"meas tran v_hi avg v(xrail.vhi) from={t0:.6g} to={stop:.6g}",
        f"meas tran v_pre avg v(vpre) from={t0:.6g} to={stop:.6g}",
        f"meas tran v_lo avg v(xrail.vlo) from={t0:.6g} to={stop:.6g}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def main():
    c = spice.corner()
    vdd = c["vdd"]
    print(f"railc bench at {c['name']}: vctrl 10 mV either side of each window edge, "
          f"{DECISIONS} decisions each", flush=True)
    log = spice.run(deck(c), "railc")
    print(f"ladder taps: hi {spice.meas(log, 'v_hi'):.4f} V, pre {spice.meas(log, 'v_pre'):.4f} V, "
          f"lo {spice.meas(log, 'v_lo'):.4f} V against {HI * vdd:.4f}, {0.535 * vdd:.4f}, {LO * vdd:.4f} V", flush=True)
    print(f"railc supply with clk low (ladder) {-spice.meas(log, 'i_ladder') * 1e6:.2f} uA, "
          f"power with clk at 75 MHz {-spice.meas(log, 'i_rail') * vdd * 1e6:.1f} uW", flush=True)

    wave = spice.read_wrdata(c["dir"] / "railc.dat")
    t = wave["time"]
    rises = measure.crossings(t, wave["v(clk)"], vdd / 2, "rise")
    hold = DECISIONS * CLK_PERIOD
    got, want = [], []
    for k, (level, want_hi, want_lo) in enumerate(levels(vdd)):
        start = 1e-9 + k * hold
        # vctrl steps three quarters of a clock before the next decision, so each level has settled
        inside = rises[(rises > start + 0.2e-9) & (rises < start + hold)]
        if inside.size == 0:
            raise measure.MeasureError(f"no clock edge while vctrl sits at {level:.3f} V")
        sample = inside + 0.9 * CLK_PERIOD
        hi = logic_levels(t, wave["v(hi)"], sample, vdd)
        lo = logic_levels(t, wave["v(lo)"], sample, vdd)
        print(f"vctrl {level:.3f} V: hi {''.join(str(int(x)) for x in hi)}, "
              f"lo {''.join(str(int(x)) for x in lo)}", flush=True)
        got += list(hi) + list(lo)
        want += [want_hi] * hi.size + [want_lo] * lo.size
    print(f"railc_errors = {count_errors(got, want)}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, measure.MeasureError) as err:
        print(f"railc bench failed: {err}", file=sys.stderr)
        sys.exit(1)
