#!/usr/bin/env python3
"""Lock and harmonic detector bench"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import measure  # noqa: E402
import spice  # noqa: E402

DUTIES = (40, 50, 60)
FREQUENCIES = (600, 300)
# The detector holds nothing beyond one reference cycle and every case is periodic, so past the
# warm-up each cycle repeats the one before; five samples a case show that it holds.
CYCLES = {600: 5, 300: 5}
WARMUP = 3
EDGE = 40e-12


class BenchError(RuntimeError):
    pass


def line_delays(period):
    """Line delays D to try, each with the flags it must give. The 80 ps cases check the phase
    window, and every D near T also counts toward false harmonics."""
    return [
        ("T-25ps", period - 25e-12, {"harm": False, "early": False, "late": False}),
        ("T+25ps", period + 25e-12, {"harm": False, "early": False, "late": False}),
        ("T-80ps", period - 80e-12, {"harm": False, "early": True, "late": False}),
        ("T+80ps", period + 80e-12, {"harm": False, "early": False, "late": True}),
        ("2T", 2 * period, {"harm": True}),
    ]


def sampled(t, v, times, level):
    """Logic level of V just after each of TIMES."""
    t = np.asarray(t, dtype=float)
    k = np.searchsorted(t, np.asarray(times, dtype=float))
    if k.size == 0 or np.any(k >= t.size):
        raise BenchError("a sample time lies beyond the end of the run")
    return np.asarray(v)[k] > level


def tally(harm_samples, harm_wanted):
    """(false, missed) for one case: a D = T case with any harm sample set is false, a D = 2T
    case with any harm sample clear is missed."""
    harm_samples = np.asarray(harm_samples, dtype=bool)
    if harm_samples.size == 0:
        raise BenchError("no harm samples")
    if harm_wanted:
        return 0, int(not np.all(harm_samples))
    return int(np.any(harm_samples)), 0


def deck(name, vdd, period, cases, cycles):
    """One detector; the control block reruns it for each case, so the models load once."""
    t0 = 300e-12
    t_stop = t0 + (cycles + WARMUP + 0.9) * period
    sources = []
    for node, share in (("ref", 0), ("tap3", 3 / 8), ("tap5", 5 / 8), ("tap8", 1)):
        sources.append(f"V{node} s{node} 0 pulse(0 {vdd} {{{t0} + {share} * line}} {EDGE:.3g} {EDGE:.3g} "
                       f"{{high}} {period:.6g})")
        sources.append(f"R{node} s{node} {node} 50")
        sources.append(f"Xw{node} {node} 0 cparasitic C=3f")
    runs = []
    for k, (duty, delay) in enumerate(cases):
        runs += [f"alterparam line={delay:.6g}", f"alterparam high={duty * period - EDGE:.6g}", "reset", "run",
                 f"wrdata {name}_{k}.txt v(ref) v(early) v(late) v(harm)", "destroy all"]
    return f"""{name} lock detector run
{spice.includes()}
.options method=trap
.param line={period:.6g} high={0.5 * period:.6g}

* supply and line taps
Vdd VDD 0 {vdd}
{chr(10).join(sources)}

* detector, outputs wired to the logic
Xdut VDD 0 ref tap3 tap5 tap8 early late harm lockdet
Xwe early 0 cparasitic C=5f
Xwl late 0 cparasitic C=5f
Xwh harm 0 cparasitic C=5f

.save v(ref) v(early) v(late) v(harm)
.tran 5p {t_stop:.6g} 0 50p uic

.control
set wr_singlescale
set wr_vecnames
{chr(10).join(runs)}
.endc
.end
"""


def run_frequency(vdd, mhz, cases, cycles):
    """Flags sampled after each reference fall, past the warm-up, one dict per case."""
    period = 1e-6 / mhz
    name = f"lockdet_{mhz}"
    spice.run(deck(name, vdd, period, cases, cycles), name)
    flags = []
    for k in range(len(cases)):
        wave = spice.read_wrdata(spice.corner()["dir"] / f"{name}_{k}.txt")
        t = wave["time"]
        falls = measure.crossings(t, wave["v(ref)"], vdd / 2, "fall")[WARMUP:]
        if falls.size < cycles:
            raise BenchError(f"{name} case {k}: {falls.size} reference cycles after warm-up, {cycles} expected")
        falls = falls[:cycles] + 50e-12
        flags.append({node: sampled(t, wave[f"v({node})"], falls, vdd / 2) for node in ("early", "late", "harm")})
    return flags


def main():
    corner = spice.corner()
    vdd = corner["vdd"]
    print(f"lockdet at {corner['name']}: {vdd} V, {corner['temp']} C", flush=True)
    false_count = missed_count = 0
    for mhz in FREQUENCIES:
        period = 1e-6 / mhz
        labels = [(duty_pct, label, delay, wanted) for duty_pct in DUTIES
                  for label, delay, wanted in line_delays(period)]
        results = run_frequency(vdd, mhz, [(duty_pct / 100, delay) for duty_pct, _, delay, _ in labels],
                                CYCLES[mhz])

        # judge each case
        for (duty_pct, label, _, wanted), flags in zip(labels, results):
            false, missed = tally(flags["harm"], wanted["harm"])
            false_count += false
            missed_count += missed
            seen = ", ".join(f"{node} {int(np.sum(flags[node]))}/{flags[node].size}" for node in flags)
            window = [node for node in ("early", "late") if node in wanted
                      and not np.all(flags[node] == wanted[node])]
            verdict = "harm wrong" if false or missed else "harm right"
            if window:
                verdict += ", window wrong on " + " and ".join(window)
            print(f"{mhz} MHz duty {duty_pct} % D {label}: {seen} cycles set, {verdict}", flush=True)

    print(f"harm_false = {false_count}")
    print(f"harm_missed = {missed_count}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, spice.SpiceError) as err:
        print(f"lockdet bench failed: {err}", file=sys.stderr)
        sys.exit(1)
