#!/usr/bin/env python3
"""Transition detector bench"""

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import measure  # noqa: E402
import spice  # noqa: E402

STDCELLS = spice.PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
TAPS = 64
FIRST_INDEX = 8
CASES = [(300, 40), (300, 60), (600, 40), (600, 60)]
# one cycle past the five-cycle settling limit
SETTLE_CYCLES = 6
# the logic reads the encoder this long after each reference fall
READ_AFTER = 50e-12
# the reference source's delay and edge
REF_DELAY = 500e-12
REF_EDGE = 40e-12
# first reference rise at half supply
REF_FIRST = REF_DELAY + REF_EDGE / 2
# flops that the clock-lag runs keep, those of clock branches 0 and 1
LAG_FLOPS = 32


class BenchError(RuntimeError):
    pass


def encode(bits):
    """Python mirror of flaquad_encoder: (found, count) for a 64-entry 0/1 sequence, q0 first."""
    bits = [int(b) for b in bits]
    if len(bits) != TAPS or any(b not in (0, 1) for b in bits):
        raise BenchError(f"expected {TAPS} bits of 0 or 1, got {len(bits)} entries")
    rise_seen = False
    for i in range(1, TAPS):
        if i >= FIRST_INDEX and rise_seen and bits[i - 1] == 1 and bits[i] == 0:
            return True, i
        if bits[i - 1] == 0 and bits[i] == 1:
            rise_seen = True
    return False, 0


def follow_edge(t, taps, level, t_start, edge="rise"):
    """Times at which one edge passes each tap in turn, starting at the first crossing after T_START."""
    times = []
    after = t_start
    for index, v in enumerate(taps):
        found = measure.crossings(t, v, level, edge)
        found = found[found > after]
        if found.size == 0:
            raise BenchError(f"the {edge} edge after {t_start:.4g} s never reached tap {index}")
        after = found[0]
        times.append(after)
    return np.array(times)


def implied_count(tap_delays, clock_delays, period, flops=TAPS):
    """Count that the measured delays imply: the first tap i >= 8 that the previous rising edge
    has not reached when flop i is clocked. tap_delays and clock_delays are from ref rising."""
    tap_delays = np.asarray(tap_delays, dtype=float)
    clock_delays = np.asarray(clock_delays, dtype=float)
    if tap_delays.shape != clock_delays.shape or tap_delays.size != flops:
        raise BenchError(f"need {flops} tap and clock delays")
    if period <= 0 or np.any(np.diff(tap_delays) <= 0):
        raise BenchError("period must be positive and tap delays must grow along the line")
    late = np.nonzero(tap_delays[FIRST_INDEX:] > period + clock_delays[FIRST_INDEX:])[0]
    return None if late.size == 0 else int(late[0] + FIRST_INDEX)


def settle_cycle(found, counts, expected, tolerance=1):
    """First cycle (1-based) from which every cycle reports found with a count within TOLERANCE of
    EXPECTED. Raises when the last cycle is still wrong."""
    found = np.asarray(found, dtype=bool)
    counts = np.asarray(counts, dtype=float)
    if found.size == 0 or found.shape != counts.shape:
        raise BenchError("need one found flag and one count per cycle")
    if expected is None:
        raise BenchError("no expected count: the line is shorter than the period")
    good = found & (np.abs(counts - expected) <= tolerance)
    if not good[-1]:
        raise BenchError(f"count still wrong at the last cycle ({int(counts[-1])}, expected {expected})")
    wrong = np.nonzero(~good)[0]
    return 1 if wrong.size == 0 else int(wrong[-1] + 2)


def bus_value(levels, vdd):
    """Unsigned value of bus voltages, most significant bit first."""
    value = 0
    for v in levels:
        value = 2 * value + int(v > vdd / 2)
    return value


def lagged_td(cells):
    """td with its clock root moved back by CELLS extra td_cells, for the clock-lag check."""
    text = (ROOT / "spice" / "td.sp").read_text()
    name = f"td_lag{cells}"
    text, subs = re.subn(r"^\.subckt td ", f".subckt {name} ", text, flags=re.M)
    root = "Xroot ckr refn VDD VSS sg13g2_inv_4"
    if subs != 1 or root not in text:
        raise BenchError("spice/td.sp no longer has the subcircuit line or the clock root this check edits")
    chain = [f"Xlag{k} VDD VSS {'refn' if k == 1 else f'refn_lag{k - 1}'} refn_lag{k} td_cell" for k in range(1, cells + 1)]
    text = text.replace(root, "\n".join(chain + [f"Xroot ckr refn_lag{cells} VDD VSS sg13g2_inv_4"]))
    text = re.sub(r"^\.ends td\b", f".ends {name}", text, flags=re.M)
    return name, text


def cut_td(text, flops=LAG_FLOPS):
    """The subcircuit in TEXT cut after flop FLOPS - 1, a whole number of clock branches, for
    runs that only count.

    Every kept tap keeps its next cell, flop and wire, so taps 0 to FLOPS - 1 load as in the
    whole td, and one more cell ends the line. An emptied branch keeps its buffer and wire and
    gets the 40 fF of gate of its flops as a capacitor, so the clock root sees about the same
    load. Without it the kept branches ran 1 ps early. The dropped flops' outputs are tied low."""
    per_branch = TAPS // 4
    if flops % per_branch or not 0 < flops < TAPS:
        raise BenchError(f"a cut detector keeps whole clock branches of {per_branch} flops")
    kept = []
    for line in text.splitlines():
        number = re.match(r"^X(cell|wtap|flop)(\d+) ", line)
        if number and int(number.group(2)) >= flops + (2 if number.group(1) != "flop" else 0):
            continue
        if line.startswith(("Xcell65 ", "Xwtail ", "Xspare ", "Xwspare ")):
            continue
        if line.startswith(".ends"):
            kept += [f"Xwgate{b} ck{b} VSS cparasitic C=40f" for b in range(flops // per_branch, 4)]
            kept += [f"Rlow{i} q{i} VSS 1k" for i in range(flops, TAPS)]
        kept.append(line)
    body = "\n".join(kept)
    if body.count("tspc") != flops or f"Xcell{flops + 1} " not in body:
        raise BenchError("spice/td.sp no longer has the form that the cut detector is taken from")
    return body


def compile_encoder(folder):
    vvp = folder / "encoder.vvp"
    sources = [ROOT / "bench/cosim/tdc_encoder_top.sv", ROOT / "rtl/flaquad_encoder.sv"]
    proc = subprocess.run(["iverilog", "-g2012", "-o", str(vvp)] + [str(s) for s in sources],
                          capture_output=True, text=True)
    if proc.returncode != 0 or not vvp.exists():
        raise BenchError(f"iverilog failed:\n{proc.stdout}{proc.stderr}")
    return vvp


def deck(title, vdd, period, duty, t_en, t_stop, subckt="td", extra="", start="uic", saved_taps=TAPS + 1,
         max_step="25p"):
    """Deck of td and the co-simulated encoder, saving taps 0 to SAVED_TAPS - 1. period=None holds
    the reference low.

    The clocked runs start from zero (uic) because the operating point of 65 parked flops costs
    half as much again as the run. The held run solves it, so its flops start where leakage leaves
    them and its supply current is the leakage."""
    q = " ".join(f"q{i}" for i in range(TAPS))
    if period is None:
        ref_source = "Vref src 0 0"
    else:
        high = duty * period - REF_EDGE
        ref_source = f"Vref src 0 pulse(0 {vdd} {REF_DELAY:.6g} {REF_EDGE:.6g} {REF_EDGE:.6g} {high:.6g} {period:.6g})"
    taps = " ".join(f"v(xtd.tap{i})" for i in range(saved_taps))
    clocks = " ".join(f"v(xtd.ck{b})" for b in range(4))
    outputs = "v(found) " + " ".join(f"v(count{b})" for b in range(5, -1, -1))
    return f"""{title}
{spice.includes(["td.sp"])}
.include {STDCELLS}
{extra}
.options method=trap klu

* supply and stimulus
Vdd VDD 0 {vdd}
{ref_source}
Rref src ref 50
Xwref ref 0 cparasitic C=5f
Ven ensrc 0 pwl(0 0 {t_en:.6g} 0 {t_en + 40e-12:.6g} {vdd})
Ren ensrc en 50

* detector, each output wired to the logic
Xtd VDD 0 ref en {q} {subckt}
{chr(10).join(f"Xwq{i} q{i} 0 cparasitic C=5f" for i in range(TAPS))}

* encoder in Icarus, flop 63 first
aadc [{q}] [{" ".join(f"d{i}" for i in range(TAPS))}] adcb
.model adcb adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p)
aenc [{" ".join(f"d{i}" for i in range(TAPS - 1, -1, -1))}] [dfound {" ".join(f"dc{b}" for b in range(5, -1, -1))}] encm
.model encm d_cosim simulation="ivlng" sim_args=["encoder.vvp"] delay=10p
adac [dfound {" ".join(f"dc{b}" for b in range(5, -1, -1))}] [found {" ".join(f"count{b}" for b in range(5, -1, -1))}] dacb
.model dacb dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)

.save v(ref) v(en) i(Vdd) {taps} {clocks} {outputs}
.tran 2p {t_stop:.6g} 0 {max_step} {start}

.control
set wr_singlescale
set wr_vecnames
run
wrdata {title.split()[0]}.txt v(ref) v(en) i(Vdd) {taps} {clocks} {outputs}
.endc
.end
"""


def simulate(name, vdd, period, duty, t_en, t_stop, **kwargs):
    """Wave and log of one detector run."""
    folder = spice.corner()["dir"]
    log = spice.run(deck(f"{name} detector run", vdd, period, duty, t_en, t_stop, **kwargs), name)
    return spice.read_wrdata(folder / f"{name}.txt"), log


def analyse(wave, vdd, t_en, cycles, flops=TAPS):
    """Cycle-by-cycle encoder output and the delays measured in one run. A detector cut after
    FLOPS flops gives the cells up to tap FLOPS - 1 and no line."""
    t = wave["time"]
    level = vdd / 2
    ref_rises = measure.crossings(t, wave["v(ref)"], level, "rise")
    ref_falls = measure.crossings(t, wave["v(ref)"], level, "fall")
    rises = ref_rises[ref_rises > t_en][:cycles]
    if rises.size < cycles:
        raise BenchError(f"only {rises.size} reference edges after enable, {cycles} needed")
    period = float(np.mean(np.diff(ref_rises)))

    # follow the first whole pulse after enable down the line
    whole = flops == TAPS
    taps = [wave[f"v(xtd.tap{i})"] for i in range(TAPS + 1 if whole else flops)]
    up = follow_edge(t, taps, level, rises[0] - 0.2 * period, "rise")
    down = follow_edge(t, taps, level, up[0], "fall")
    cells = np.concatenate([np.diff(up), np.diff(down)])
    span = min(up[-1] - up[0], down[-1] - down[0]) if whole else None

    # time the clock at each branch that clocks a kept flop
    clock = []
    for b in range(math.ceil(4 * flops / TAPS)):
        edges = measure.crossings(t, wave[f"v(xtd.ck{b})"], level, "rise")
        edges = edges[edges > rises[1]]
        if edges.size == 0:
            raise BenchError(f"clock branch {b} never rose")
        clock.append(edges[0] - rises[1])
    clock_delays = np.repeat(clock, TAPS // 4)[:flops]
    expected = implied_count(up[:flops] - rises[0], clock_delays, period, flops)

    # read the encoder just after each reference fall, where the logic samples it
    found, counts = [], []
    for r in rises:
        after = ref_falls[ref_falls > r]
        if after.size == 0:
            raise BenchError("run ends before a reference fall")
        k = int(np.searchsorted(t, after[0] + READ_AFTER))
        if k >= t.size:
            raise BenchError("run ends before the encoder was read")
        found.append(wave["v(found)"][k] > level)
        counts.append(bus_value([wave[f"v(count{b})"][k] for b in range(5, -1, -1)], vdd))
    return {
        "period": period, "cells": cells, "span": span, "clock": clock, "expected": expected,
        "found": found, "counts": counts, "settle": settle_cycle(found, counts, expected),
    }


def worst(settling_runs, delay_runs):
    """Latest settling over SETTLING_RUNS; shortest cell and line over DELAY_RUNS."""
    if not settling_runs or not delay_runs:
        raise BenchError("no runs to take the worst of")
    settle = max(r["settle"] for r in settling_runs)
    cell_min = min(float(np.min(r["cells"])) for r in delay_runs)
    span = min(float(r["span"]) for r in delay_runs)
    return settle, cell_min, span


def power_mw(wave, vdd, t_from, t_to):
    return 1e3 * measure.average_power(wave["time"], -wave["i(Vdd)"], vdd, t_from, t_to)


def power_cycles(span, period):
    """Cycles after enable that leave two whole cycles for the power figure once a line of SPAN has
    filled."""
    if span <= 0 or period <= 0:
        raise BenchError("span and period must be positive")
    return math.ceil(span / period + 1.2) + 1


def run_case(label, vdd, mhz, duty_pct, subckt="td", extra="", power_span=None, flops=TAPS):
    """One reference case. POWER_SPAN, the line's span, runs on until two whole cycles of power
    follow its filling, and every cycle up to there is read. FLOPS below 64 cuts the detector."""
    period = 1e-6 / mhz
    duty = duty_pct / 100
    t_en = REF_DELAY + duty * period + 0.5 * (1 - duty) * period
    cycles = SETTLE_CYCLES
    if power_span is not None:
        cycles = max(SETTLE_CYCLES, power_cycles(power_span, period))

    # End 200 ps after the last read (at the fall of the last counted cycle), by when the first
    # counted pulse has left the line, unless the power needs longer. The steps before that point
    # do not depend on the stop time.
    last_read = REF_FIRST + (cycles + duty) * period + READ_AFTER
    t_stop = min(t_en + (cycles + 0.8) * period, last_read + 200e-12)
    if power_span is not None:
        t_stop = max(t_stop, t_en + (power_cycles(power_span, period) + 0.8) * period)

    wave, _ = simulate(label, vdd, period, duty, t_en, t_stop, subckt=subckt, extra=extra,
                       saved_taps=TAPS + 1 if flops == TAPS else flops)
    result = analyse(wave, vdd, t_en, cycles, flops)

    # a cut detector can only count short of its last flops
    if flops < TAPS:
        top = max([result["expected"]] + [c for f, c in zip(result["found"], result["counts"]) if f])
        if top > flops - 3:
            raise BenchError(f"{label}: count {top} too near the cut detector's last flop {flops - 1}")

    counts = " ".join(f"{c}" if f else "-" for f, c in zip(result["found"], result["counts"]))
    print(f"{label}: counts per cycle {counts}, expected {result['expected']}, "
          f"settled at cycle {result['settle']}", flush=True)
    line = f"line {1e9 * result['span']:.3f} ns" if flops == TAPS else f"taps 0 to {flops - 1}"
    print(f"{label}: clock lags ref by {1e12 * min(result['clock']):.0f} to "
          f"{1e12 * max(result['clock']):.0f} ps, cells {1e12 * result['cells'].min():.1f} to "
          f"{1e12 * result['cells'].max():.1f} ps, {line}", flush=True)
    result["wave"] = wave
    result["t_en"] = t_en
    return result


def check_held(vdd):
    """Reference held low with the detector enabled: the encoder must not report a transition."""
    t_en = 1e-9
    wave, _ = simulate("tdc_held", vdd, None, 0.5, t_en, 6e-9, start="", max_step="100p")
    t = wave["time"]
    leak = power_mw(wave, vdd, 0.1e-9, t_en - 0.1e-9)
    print(f"td power with en low and the reference held: {1e6 * leak:.2f} nW", flush=True)
    after = t > t_en
    highest = float(np.max(wave["v(found)"][after]))
    print(f"held reference: found stays at or below {highest:.3f} V after enable", flush=True)
    if highest > vdd / 2:
        raise BenchError("the encoder reported a transition with the reference held low")


def main():
    corner = spice.corner()
    vdd = corner["vdd"]
    compile_encoder(corner["dir"])
    print(f"tdc at {corner['name']}: {vdd} V, {corner['temp']} C", flush=True)

    # run the four reference cases, 300 MHz first for the span
    results = []
    for mhz, duty_pct in CASES:
        power_span = None
        if mhz == 600:
            if not results:
                raise BenchError("the 300 MHz cases must run first, for the span")
            power_span = max(r["span"] for r in results)
        results.append(run_case(f"tdc_{mhz}_{duty_pct}", vdd, mhz, duty_pct, power_span=power_span))

    # report power at 600 MHz once the whole line toggles
    for r, (mhz, duty_pct) in zip(results, CASES):
        if mhz == 600:
            start = r["t_en"] + r["period"] + r["span"]
            periods = int((r["wave"]["time"][-1] - start) / r["period"])
            if periods < 1:
                raise BenchError("run too short to average the power over a whole cycle")
            on = power_mw(r["wave"], vdd, start, start + periods * r["period"])
            print(f"td power at 600 MHz duty {duty_pct} %: {on:.2f} mW over {periods} cycles", flush=True)

    # delay the flop clock by one and two more cells, on a detector cut after branch 1
    for cells in (1, 2):
        name, text = lagged_td(cells)
        run_case(f"tdc_lag{cells}", vdd, 600, 60, subckt=name, extra=cut_td(text), flops=LAG_FLOPS)

    check_held(vdd)

    settle, cell_min, span = worst(results, results)
    print(f"settle_cycles = {settle}")
    print(f"cell_min_ps = {1e12 * cell_min:.2f}")
    print(f"span_ns = {1e9 * span:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, spice.SpiceError) as err:
        print(f"tdc bench failed: {err}", file=sys.stderr)
        sys.exit(1)
