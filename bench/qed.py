#!/usr/bin/env python3
"""Quadrature error detector bench"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure
import spice
from railc import count_errors, logic_levels
from trim import driver

PERIOD = 1 / 600e6
CLK_PERIOD = 8 * PERIOD
ERRORS_PS = (+5.0, -5.0)
RUN_AT = 1.0e-9
SETTLE = 0.8e-6
# sel code, chop for each comparator slot after the settling
SLOTS = [(1, 0), (1, 1), (2, 0), (2, 1)]
CLOCKS_PER_SLOT = 2


def expected_signs(error_ps):
    """qsign for phase 1 and phase 2 when phase 1 (p90) is late by ERROR_PS."""
    if error_ps == 0:
        raise ValueError("a zero spacing error has no sign")
    late = error_ps > 0
    # a late p90 lengthens 0-90 (before phase 1) and shortens 90-180 (before phase 2)
    return {1: int(late), 2: int(not late)}


def logic_pwl(name, out, vdd, steps, edge=50e-12):
    """A logic control through a kit inverter pair; STEPS is [(time, level 0/1)], first at time 0."""
    points = []
    for k, (t, level) in enumerate(steps):
        v = vdd * level
        if k == 0:
            points.append(f"0 {v:.4f}")
        else:
            points += [f"{t:.6g} {vdd * steps[k - 1][1]:.4f}", f"{t + edge:.6g} {v:.4f}"]
    return "\n".join([
        f"V{name} {name}_src 0 pwl({' '.join(points)})",
        f"R{name}s {name}_src {name}_in 50",
        f"X{name}1p {name}_b {name}_in VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1",
        f"X{name}1n {name}_b {name}_in VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1",
        f"X{name}2p {out} {name}_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1",
        f"X{name}2n {out} {name}_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1",
    ])


def slot_times():
    """Comparator clock rising edges (nominal) used for each slot."""
    first = RUN_AT + SETTLE
    return [first + k * CLOCKS_PER_SLOT * CLK_PERIOD for k in range(len(SLOTS))]


def deck(c, error_ps):
    vdd = c["vdd"]
    start = RUN_AT + 0.3e-9
    # the phases start 90, 180, 270, 0 after run, as the line delivers them
    delays = {"p90": start + error_ps * 1e-12, "p180": start + PERIOD / 4,
              "p270": start + PERIOD / 2, "p0": start + 3 * PERIOD / 4}
    lines = [f"qed bench, phase 1 late by {error_ps:+.1f} ps", spice.includes(["qed.sp"]),
             f"VDD VDD 0 {vdd}", "VSS VSS 0 0"]
    for name, delay in delays.items():
        lines += [driver(f"d{name}", f"{name}_s", name, vdd, PERIOD, delay=delay),
                  f"XCw{name} {name} VSS cparasitic C=10f"]

    # controls change while the comparator clock is low
    slots = slot_times()
    sel0, sel1, chop = [(0, 0)], [(0, 0)], [(0, 0)]
    for (code, ch), t in zip(SLOTS, slots):
        change = t - 0.5 * CLK_PERIOD
        sel0.append((change, code & 1))
        sel1.append((change, code >> 1))
        chop.append((change, ch))
    lines += [logic_pwl("run", "run", vdd, [(0, 0), (RUN_AT, 1)]),
              logic_pwl("sel0", "sel0", vdd, sel0),
              logic_pwl("sel1", "sel1", vdd, sel1),
              logic_pwl("chop", "chop", vdd, chop),
              driver("clk", "clk_s", "clk", vdd, CLK_PERIOD, delay=slots[0] - 20 * CLK_PERIOD),
              f"Vqed vdd_qed 0 {vdd}",
              "Xqed vdd_qed VSS p0 p90 p180 p270 run sel0 sel1 chop clk qsign qed",
              "XCq qsign VSS cparasitic C=5f"]

    # averages start equal, near their final value, so only the signal has to build up
    avg0 = 0.75 * vdd
    lines.append(".ic " + " ".join(f"v(xqed.avg{k})={avg0:.4f}" for k in range(4)))
    stop = slots[-1] + CLOCKS_PER_SLOT * CLK_PERIOD
    lines += [".option method=trap",
              ".control",
              "save v(clk) v(qsign) v(xqed.avg0) v(xqed.avg1) v(xqed.avg2) v(xqed.avg3) i(Vqed) "
              "v(xqed.g0) v(xqed.g1) v(xqed.g2) v(xqed.g3)",
              f"tran 10p {stop:.6g} 0 50p",
              "set wr_singlescale",
              "set wr_vecnames",
              "wrdata qed.dat v(clk) v(qsign) v(xqed.avg0) v(xqed.avg1) v(xqed.avg2) v(xqed.avg3) "
              "v(xqed.g0) v(xqed.g1) v(xqed.g2) v(xqed.g3)",
              f"meas tran i_avg avg i(Vqed) from={stop - 100e-9:.6g} to={stop:.6g}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def tau_deck(c):
    vdd = c["vdd"]
    return "\n".join([
        "qed averaging time constant", spice.includes(["qed.sp"]),
        f"VDD VDD 0 {vdd}", "VSS VSS 0 0",
        logic_pwl("step", "step", vdd, [(0, 0), (10e-9, 1)]),
        "Xavg VSS step avg qed_avg",
        ".option method=trap",
        ".control",
        "tran 1n 2.5u",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata tau.dat v(step) v(avg)",
        ".endc", ".end"]) + "\n"


def time_constant(t, v_in, v_out):
    """Time from the input step to 63.2 % of the output's final rise."""
    step = measure.crossings(t, v_in, 0.5 * (np.max(v_in) + np.min(v_in)), "rise")
    if step.size != 1:
        raise measure.MeasureError(f"{step.size} input steps, expected one")
    start, final = v_out[0], v_out[-1]
    if final - start <= 0:
        raise measure.MeasureError("output did not rise")
    hit = measure.crossings(t, v_out, start + (1 - np.exp(-1)) * (final - start), "rise")
    if hit.size == 0:
        raise measure.MeasureError("output never reached 63 %")
    return float(hit[0] - step[0])


def low_times(t, v, level, t_from, t_to):
    """Length of each whole low pulse of V that starts and ends between T_FROM and T_TO."""
    falls = measure.crossings(t, v, level, "fall")
    rises = measure.crossings(t, v, level, "rise")
    falls = falls[(falls >= t_from) & (falls <= t_to)]
    out = []
    for f in falls:
        later = rises[(rises > f) & (rises <= t_to)]
        if later.size:
            out.append(later[0] - f)
    if not out:
        raise measure.MeasureError("no whole low pulse in the window")
    return np.array(out)


def ripple_pp(t, v, t_from, t_to):
    """Peak-to-peak of V between T_FROM and T_TO after removing its straight-line trend."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    keep = (t >= t_from) & (t <= t_to)
    if np.count_nonzero(keep) < 10:
        raise measure.MeasureError("too few points in the ripple window")
    tt, vv = t[keep], v[keep]
    fit = np.polyval(np.polyfit(tt, vv, 1), tt)
    return float(np.max(vv - fit) - np.min(vv - fit))


def main():
    c = spice.corner()
    vdd = c["vdd"]
    print(f"qed bench at {c['name']}: 600 MHz, phase 1 late by {ERRORS_PS} ps, averages preset equal, "
          f"{SETTLE * 1e6:.1f} us of settling after run", flush=True)

    spice.run(tau_deck(c), "qed_tau")
    wave = spice.read_wrdata(c["dir"] / "tau.dat")
    tau = time_constant(wave["time"], wave["v(step)"], wave["v(avg)"])
    print(f"averaging time constant {tau * 1e9:.1f} ns", flush=True)

    got, want = [], []
    for error in ERRORS_PS:
        log = spice.run(deck(c, error), f"qed_{'late' if error > 0 else 'early'}")
        wave = spice.read_wrdata(c["dir"] / "qed.dat")
        t = wave["time"]
        rises = measure.crossings(t, wave["v(clk)"], vdd / 2, "rise")
        signs = expected_signs(error)
        first = slot_times()[0]
        window = (first - 10 * PERIOD, first - PERIOD)
        ripple = max(ripple_pp(t, wave[f"v(xqed.avg{k})"], *window) for k in range(4))
        diff = [np.interp(first, t, wave[f"v(xqed.avg{k})"]) for k in range(4)]
        print(f"phase 1 {error:+.1f} ps: averages {', '.join(f'{d:.4f}' for d in diff)} V, "
              f"worst ripple {ripple * 1e3:.3f} mV pp", flush=True)
        lows = [np.mean(low_times(t, wave[f"v(xqed.g{k})"], vdd / 2, first - 0.2e-6, first)) for k in range(4)]
        print(f"  gate low times {', '.join(f'{x * 1e12:.2f}' for x in lows)} ps (spacings 0-90 to 270-0)", flush=True)
        for (code, chop), t_slot in zip(SLOTS, slot_times()):
            edges = rises[(rises > t_slot - 0.5 * CLK_PERIOD) &
                          (rises < t_slot + (CLOCKS_PER_SLOT - 0.5) * CLK_PERIOD)]
            if edges.size == 0:
                raise measure.MeasureError("no comparator clock in a slot")
            decided = logic_levels(t, wave["v(qsign)"], edges + 0.9 * CLK_PERIOD, vdd)
            print(f"  phase {code} chop {chop}: qsign {''.join(str(int(x)) for x in decided)}, "
                  f"expected {signs[code]}", flush=True)
            got += list(decided)
            want += [signs[code]] * decided.size
        print(f"  qed power while deciding {-spice.meas(log, 'i_avg') * vdd * 1e3:.3f} mW", flush=True)
    print(f"qed_errors = {count_errors(got, want)}")
    print(f"tau_ns = {tau * 1e9:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, measure.MeasureError) as err:
        print(f"qed bench failed: {err}", file=sys.stderr)
        sys.exit(1)
