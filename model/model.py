#!/usr/bin/env python3
"""Model bench"""

import argparse
import bisect
import math
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "bench"))

import figures  # noqa: E402
import line  # noqa: E402
import measure  # noqa: E402
import phase  # noqa: E402
import spice  # noqa: E402

# lockdet's period check, as the circuit has it
LOCKDET_PERIOD_CHECK = True

STDCELLS = spice.PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
BANDS = range(8)

# vctrl points as shares of VDD, closer together at the bottom where the delay bends
LINE_SHARES = (0.45, 0.475, 0.51, 0.56, 0.62)

# Band 0's delay at the window bottom, as a first guess of each corner's reference period.
# A band whose longest delay falls outside 0.45 to 0.85 of its period is run again at the
# period that its measured delay asks for.
BAND0_GUESS_S = {"tt": 1.75e-9, "slow": 2.5e-9, "fast": 1.3e-9}
PERIOD_MARGIN = 1.3

# supply steps at the middle vctrl point, for the line's supply sensitivity
SUPPLY_POINT = 2
SUPPLY_STEP_V = 0.02

PUMP_PERIOD_S = 1 / 600e6
PUMP_WARMUP = 4
PUMP_ERRORS_PS = (5, -5, 15, -15, 40, -40, 100, -100, 250, -250)
PUMP_SHARES = (0.45, 0.535, 0.62)

# the single frequency of the vctrl deck's ac runs (1meg)
NODE_HZ = 1e6

LOCK_FREQUENCIES_HZ = np.linspace(300e6, 600e6, 31)
BANDWIDTH_POINTS = 12
SWEEP_CYCLES = 800

# The lock sweep starts in every band at vpre and at each end of the window. Its reference steps
# 50 MHz apart, and it adds one frequency just past each band's window end, where a start in that
# band trips its rail comparator last. Those added frequencies gave the slowest lock at every corner.
SWEEP_STEP_HZ = 50e6
SWEEP_PAST_END = 0.001
START_POINTS = ("preset", "low", "high")

# supply ripple for the deterministic jitter, taken as 10 mV amplitude (20 mV peak to peak)
RIPPLE_V = 0.010
RIPPLE_HZ = 1e6

# design-review R10: reference steps and a supply dip, once the loop has locked
STEP_CYCLE = 450
AFTER_CYCLES = 700
DIP_V = -0.050
DIP_S = 100e-9


class ModelBenchError(RuntimeError):
    pass


def children_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# ---- line: tap 8 delay against vctrl, every band

def line_deck(band, period, points, vdd):
    """One transient: vctrl and the supply step to the next (share of VDD, supply offset) point
    just before each rising edge enters."""
    bits = [(band >> i) & 1 for i in range(3)]
    first_rise = 0.2e-9 + period / 2
    control = [f"0 {points[0][0] * vdd:.4f}"]
    supply = [f"0 {vdd + points[0][1]:.4f}"]
    for k in range(1, len(points)):
        step = first_rise + (k + 1) * period - 0.2 * period
        for wave, value in ((control, lambda p: p[0] * vdd), (supply, lambda p: vdd + p[1])):
            wave += [f"{step:.5g} {value(points[k - 1]):.4f}", f"{step + 20e-12:.5g} {value(points[k]):.4f}"]
    stop = first_rise + (len(points) + 1) * period
    if points[-1][1] <= 0 or any(p[1] > 0 for p in points[:-1]):
        raise ModelBenchError("the line run must end on its only raised supply point")
    lines = [
        f"model bench line, band {band}",
        spice.includes(["dline.sp"]),
        "",
        f"vdd VDD 0 pwl({' '.join(supply)})",
        "vss VSS 0 0",
        f"vrun run 0 {vdd}",
        f"vctrl vctrl 0 pwl({' '.join(control)})",
    ]
    lines += [f"vb{i} b{i} 0 {vdd * bits[i]}" for i in range(3)]
    lines += [
        "",
        "* reference high first, so that start takes run on the first fall",
        f"vsrc src 0 pulse({vdd} 0 0.2n 40p 40p {period / 2 - 40e-12:.5g} {period:.5g})",
        "rsrc src srcr 50",
        line.REF_DRIVER,
        "xdut VDD VSS ref run vctrl b0 b1 b2 en_pfd refd fb tap3 tap5 tap8 ph0 ph90 ph180 ph270 dline",
        line.REF_LOADS,
    ]
    for node in ("refd", "fb"):
        lines += [f"xpp_{node} p_{node} {node} VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1",
                  f"xpn_{node} p_{node} {node} VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1",
                  f"xwp_{node} p_{node} VSS cparasitic C=2f"]
    for tap in ("tap3", "tap5"):
        lines += [f"xlp_{tap} l_{tap} {tap} VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1",
                  f"xln_{tap} l_{tap} {tap} VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1",
                  f"xwl_{tap} l_{tap} VSS cparasitic C=2f"]
    for node in ("ph0", "ph90", "ph180", "ph270"):
        lines += [f"xtp_{node} t_{node} {node} VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 m=1",
                  f"xtn_{node} t_{node} {node} VSS VSS sg13_lv_nmos w=1.35u l=0.13u ng=1 m=1",
                  f"xwt_{node} t_{node} VSS cparasitic C=2f"]
    lines += [
        ".options method=trap",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(ref) v(xdut.tap1) v(tap8) v(vdd)",
        "",
        "* End the run on the last edge's tap 8 rise: wait for that edge at tap 1 with tap 8 low, then",
        "* for its rise. A stop on time would set a breakpoint and move every step after it.",
        f"stop when v(vdd) > {vdd + points[-1][1] / 2:.4f} when v(xdut.tap1) > {vdd / 2:.4f} "
        f"when v(tap8) < {vdd / 2 - 0.01:.4f}",
        f"tran {period / 100:.4g} {stop:.5g}",
        "delete all",
        f"stop when v(tap8) > {vdd / 2 + 0.01:.4f}",
        "resume",
        f"wrdata model_line_b{band}.dat v(ref) v(xdut.tap1) v(tap8)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def run_line_band(band, period, vdd, folder, start=None):
    """Delays of the rising edges that carry each vctrl point, [(vctrl, delay_s)], and the tap 8
    delay's share per volt of supply at the middle point. START as in spice.run."""
    points = [(share, 0.0) for share in LINE_SHARES]
    points += [(LINE_SHARES[SUPPLY_POINT], -SUPPLY_STEP_V), (LINE_SHARES[SUPPLY_POINT], SUPPLY_STEP_V)]
    spice.run(line_deck(band, period, points, vdd), f"model_line_b{band}", start=start)
    wave = spice.read_wrdata(folder / f"model_line_b{band}.dat")
    names = list(wave)
    delays = line.edge_delays(wave[names[0]], wave[names[1]], wave[names[2]], wave[names[3]], vdd / 2)
    if delays.size != len(points) + 1:
        raise ModelBenchError(f"band {band}: {delays.size} edges crossed the line, {len(points) + 1} expected")
    window = [(share * vdd, float(d)) for share, d in zip(LINE_SHARES, delays[1:])]
    low, high = delays[-2], delays[-1]
    gain = (high - low) / (2 * SUPPLY_STEP_V) / window[SUPPLY_POINT][1]
    return window, float(gain)


def measure_line(corner, folder):
    """{band: [(vctrl, delay_s)]} over the window, and {band: delay's share per volt of supply}."""
    vdd = corner["vdd"]
    slowest = BAND0_GUESS_S.get(corner["name"], BAND0_GUESS_S["slow"])
    table, supply_gains = {}, {}

    # band 0's operating point starts every later one
    start = {}
    for band in BANDS:
        period = PERIOD_MARGIN * slowest
        points, gain = run_line_band(band, period, vdd, folder, start)
        longest = max(d for _, d in points)

        # rerun a band whose edges overlapped the next step or came far too early
        if not 0.45 * period < longest < 0.85 * period:
            print(f"band {band}: delay {longest * 1e12:.0f} ps in a {period * 1e12:.0f} ps period, "
                  "running again", flush=True)
            period = PERIOD_MARGIN * longest
            points, gain = run_line_band(band, period, vdd, folder, start)
            longest = max(d for _, d in points)
            if longest >= 0.85 * period:
                raise ModelBenchError(f"band {band}: the edges overlap at the measured delay")
        if any(later >= earlier for (_, earlier), (_, later) in zip(points, points[1:])):
            raise ModelBenchError(f"band {band}: delay does not fall as vctrl rises: "
                                  + ", ".join(f"{d * 1e12:.0f}" for _, d in points))
        table[band] = points
        supply_gains[band] = gain
        print(f"band {band}: tap 8 delay " + ", ".join(f"{d * 1e12:.0f}" for _, d in points)
              + f" ps at vctrl {points[0][0]:.3f} to {points[-1][0]:.3f} V, {100 * gain:+.1f} % a volt "
              "of supply", flush=True)
        if band + 1 in BANDS:
            slowest = longest * line.D_GUESS_NS[band + 1] / line.D_GUESS_NS[band]
    return table, supply_gains


# ---- pump: net charge per cycle against phase error

PUMP_RIG = """.subckt pump_rig vdd a b ben en vhold
xpa ta a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xna ta a 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xca ta 0 cparasitic C=15f
xpb tb b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xnb tb b 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xcb tb 0 cparasitic C=15f
xrr vdd 0 ta ref ref_pfd
xrf vdd 0 tb fb ref_pfd
xpfd vdd 0 ref fb en up upb dn dnb pfd
xbias vdd 0 ben ibcp ibamp bias
xdummy ibamp ibamp vdd vdd sg13_lv_pmos w=8u l=1u ng=1 m=1
vpre vpre 0 {vpre}
xcp vdd 0 up upb dn dnb ibcp 0 vpre vhold cp
.ends

.subckt kinv vdd in out
xp out in vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
xn out in 0 0 sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
xc out 0 cparasitic C=10f
.ends
"""


def clock_pwl(edges, period, vdd, ramp=40e-12):
    """PWL text of a 50 % clock whose rising edges fall at EDGES."""
    points = ["0 0"]
    for t in edges:
        points += [f"{t:.6g} 0", f"{t + ramp:.6g} {vdd}",
                   f"{t + period / 2:.6g} {vdd}", f"{t + period / 2 + ramp:.6g} 0"]
    return " ".join(points)


def pump_schedule():
    """Reference edge times and fb - ref errors (s): warm-up cycles at zero error, then each error
    followed by a zero-error cycle that collects the tail of its pulse."""
    errors = [0.0] * PUMP_WARMUP
    for e in PUMP_ERRORS_PS:
        errors += [e * 1e-12, 0.0]
    start = 2e-9
    refs = [start + k * PUMP_PERIOD_S for k in range(len(errors))]
    return refs, errors


def pump_deck(vdd, vpre, shares=PUMP_SHARES):
    refs, errors = pump_schedule()
    fbs = [r + e for r, e in zip(refs, errors)]
    stop = refs[-1] + PUMP_PERIOD_S
    lines = [
        "model bench pump charge",
        spice.includes(),
        PUMP_RIG.replace("{vpre}", f"{vpre:.4f}"),
        f"vdd vdd 0 {vdd}",
        f"vben ben 0 {vdd}",
        f"ven en0 0 pwl(0 0 1n 0 1.04n {vdd})",
        "ren en0 en 50",
        f"vref r0 0 pwl({clock_pwl(refs, PUMP_PERIOD_S, vdd)})",
        f"vfb f0 0 pwl({clock_pwl(fbs, PUMP_PERIOD_S, vdd)})",
    ]
    currents = []
    for k, share in enumerate(shares):
        lines += [
            f"rr{k} r0 r{k}1 50", f"xkr{k} vdd r{k}1 ar{k} kinv",
            f"rf{k} f0 f{k}1 50", f"xkf{k} vdd f{k}1 af{k} kinv",
            f"xrig{k} vdd ar{k} af{k} ben en vh{k} pump_rig",
            f"vh{k} vh{k} 0 {share * vdd:.4f}",
        ]
        currents.append(f"i(vh{k})")
    lines += [
        ".options method=trap",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {' '.join(currents)}",
        f"tran 10p {stop:.6g}",
        f"wrdata model_pump.dat {' '.join(currents)}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def measure_pump(vdd, vpre, folder, shares=PUMP_SHARES):
    """{vctrl: (errors_s, charges_c)} at each held vctrl (SHARES of the supply), zero error first.
    Each error's charge takes in the cycle after it, less one zero-error charge."""
    spice.run(pump_deck(vdd, vpre, shares), "model_pump")
    wave = spice.read_wrdata(folder / "model_pump.dat")
    refs, _ = pump_schedule()
    result = {}
    for k, share in enumerate(shares):
        charges = figures.cycle_charges(wave["time"], wave[f"i(vh{k})"], refs, PUMP_PERIOD_S)
        errors, totals = figures.error_charges(charges, PUMP_WARMUP, [e * 1e-12 for e in PUMP_ERRORS_PS])
        result[share * vdd] = (errors, totals)
        print(f"pump at vctrl {share * vdd:.3f} V: " + ", ".join(
            f"{e * 1e12:+.0f} ps {q * 1e15:+.3f} fC" for e, q in zip(errors, totals)), flush=True)
    return result


# ---- everything on vctrl: filter, starving gates, rail comparators, pump switches

def vctrl_deck(vdd, shares):
    """Small-signal admittance of the vctrl node at each point, preset off and on."""
    lines = [
        "model bench vctrl node",
        spice.includes(["dline.sp", "railc.sp"]),
        f"vdd VDD 0 {vdd}",
        "vss VSS 0 0",
        f"vben ben 0 {vdd}",
        "xbias VDD VSS ben ibcp ibamp bias",
        "xcamp ibamp VSS cparasitic C=2f",
        "vup up 0 0", f"vupb upb 0 {vdd}", "vdn dn 0 0", f"vdnb dnb 0 {vdd}",
        "vpreset preset 0 0",
        "xcp VDD VSS up upb dn dnb ibcp preset vpre vctrl cp",
        "vclk clk 0 0",
        "xrail VDD VSS vctrl clk hi lo vpre railc",
        "vref ref 0 0", f"vrun run 0 {vdd}", "vb0 b0 0 0", "vb1 b1 0 0", "vb2 b2 0 0",
        "xline VDD VSS ref run vctrl b0 b1 b2 en_pfd refd fb tap3 tap5 tap8 ph0 ph90 ph180 ph270 dline",
        f"vc vctrl 0 dc {shares[0] * vdd:.4f} ac 1",
        ".control",
        "set wr_singlescale",
    ]
    for k, share in enumerate(shares):
        for preset in (0, 1):
            lines += [
                f"alter vc dc = {share * vdd:.4f}",
                f"alter vpreset dc = {preset * vdd}",
                "ac lin 1 1meg 1meg",
                f"let y = -i(vc)",
                f"print real(y) imag(y) > model_vctrl_{k}_{preset}.txt",
            ]
    lines += [
        "alter vpreset dc = 0",
        "op",
        "print v(vpre) v(xrail.vlo) v(xrail.vhi) > model_ladder.txt",
        ".endc", ".end", "",
    ]
    return "\n".join(lines)


def printed_value(text, name, path):
    """The number after 'NAME =' at the start of a line of an ngspice print."""
    hit = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)", text, re.M)
    if not hit:
        raise ModelBenchError(f"no {name} in {path}")
    try:
        value = float(hit.group(1))
    except ValueError:
        raise ModelBenchError(f"{name} in {path} reads {hit.group(1)!r}, not a number") from None
    if not math.isfinite(value):
        raise ModelBenchError(f"{name} in {path} is {value}")
    return value


def read_admittance(path):
    """Real and imaginary part of the admittance that one single-frequency print wrote."""
    if not Path(path).exists():
        raise ModelBenchError(f"no admittance file {path}")
    text = Path(path).read_text()
    return printed_value(text, "real(y)", path), printed_value(text, "imag(y)", path)


def read_ladder(path):
    """vpre and the rail comparators' thresholds V_lo and V_hi (V) from the ladder's operating point."""
    if not Path(path).exists():
        raise ModelBenchError(f"no ladder file {path}")
    text = Path(path).read_text()
    found = {}
    for name, key in (("v(vpre)", "preset"), ("v(xrail.vlo)", "low"), ("v(xrail.vhi)", "high")):
        found[key] = printed_value(text, name, path)
    if not found["low"] < found["preset"] < found["high"]:
        raise ModelBenchError(f"ladder taps out of order: {found}")
    return found


def measure_vctrl_node(vdd, folder, shares=PUMP_SHARES):
    """[(vctrl, capacitance_f, preset_conductance_s)] at SHARES of the supply, and the ladder."""
    spice.run(vctrl_deck(vdd, shares), "model_vctrl")
    rows = []
    for k, share in enumerate(shares):
        off = read_admittance(folder / f"model_vctrl_{k}_0.txt")
        on = read_admittance(folder / f"model_vctrl_{k}_1.txt")
        rows.append(figures.node_row(share * vdd, off, on, NODE_HZ))
        print(f"vctrl {share * vdd:.3f} V: {rows[-1][1] * 1e12:.3f} pF on the node, "
              f"preset conductance {rows[-1][2] * 1e6:.2f} uS", flush=True)
    ladder = read_ladder(folder / "model_ladder.txt")
    print(f"ladder: V_lo {ladder['low']:.4f} V, vpre {ladder['preset']:.4f} V, V_hi {ladder['high']:.4f} V",
          flush=True)
    return rows, ladder


# ---- detector: tap and clock delays along the first cells of td

DETECTOR_CELLS = 24
# Taps past 12 of the cut td run up to 10 ps late against the whole td, so only taps 0 to 12 are
# fitted. Their line meets the whole td's tap 36 within 0.5 ps (tt).
DETECTOR_FIT_TAPS = 13


def short_td(cells=DETECTOR_CELLS):
    """td cut after CELLS cells and their flops, as subcircuit td_short with ports q0 to q(CELLS-1).
    Its clock branch 0 keeps all sixteen flops, so ck0 times like every branch of the whole td."""
    kept = []
    for text in (ROOT / "spice" / "td.sp").read_text().splitlines():
        number = re.match(r"^X(?:cell|flop|wtap)(\d+) ", text)
        if number and int(number.group(1)) > cells - (0 if text.startswith(("Xcell", "Xwtap")) else 1):
            continue
        if text.startswith(("Xcell65", "Xwtail", "Xspare", "Xwspare", "+")):
            continue
        if text.startswith(".subckt td "):
            text = ".subckt td_short VDD VSS ref en " + " ".join(f"q{i}" for i in range(cells))
        if text.startswith(".ends"):
            text = ".ends td_short"
        kept.append(text)
    body = "\n".join(kept)
    if ".subckt td_short" not in body or body.count("td_cell") < cells + 1:
        raise ModelBenchError("spice/td.sp no longer has the form that the short detector is cut from")
    return body


def td_deck(vdd, cells, high_s, stop_s):
    taps = " ".join(f"v(xtd.tap{i})" for i in range(cells + 1))
    clocks = "v(xtd.ck0)"
    q = " ".join(f"q{i}" for i in range(cells))
    return f"""model bench detector cells
{spice.includes()}
.include {STDCELLS}
{short_td(cells)}
Vdd VDD 0 {vdd}
Ven en 0 {vdd}
Vref src 0 pulse(0 {vdd} 0.5n 40p 40p {high_s:.5g} 100n)
Rref src ref 50
Xwref ref 0 cparasitic C=5f
Xtd VDD 0 ref en {q} td_short
{chr(10).join(f"Xwq{i} q{i} 0 cparasitic C=5f" for i in range(cells))}
.options method=trap
.control
set wr_singlescale
set wr_vecnames
save v(ref) {taps} {clocks}

* end the run once the pulse's fall has left the last tap
stop when v(xtd.tap{cells}) > {vdd / 2 + 0.01:.4f}
tran 5p {stop_s:.5g} 0 5p uic
delete all
stop when v(xtd.tap{cells}) < {vdd / 2 - 0.01:.4f}
resume
wrdata model_td.dat v(ref) {taps} {clocks}
.endc
.end
"""


def measure_detector(vdd, folder, corner_name):
    """Detector timing from the reference's rising and falling edge (s)."""
    cells = DETECTOR_CELLS
    cell_guess = {"fast": 70e-12, "tt": 100e-12}.get(corner_name, 160e-12)
    high = 0.5 * cells * cell_guess
    stop = 0.5e-9 + high + 1.3 * cells * cell_guess
    spice.run(td_deck(vdd, cells, high, stop), "model_td")
    wave = spice.read_wrdata(folder / "model_td.dat")
    t = wave["time"]
    level = vdd / 2
    ref_rise = measure.crossings(t, wave["v(ref)"], level, "rise")
    ref_fall = measure.crossings(t, wave["v(ref)"], level, "fall")
    if ref_rise.size != 1 or ref_fall.size != 1:
        raise ModelBenchError("detector run: expected one reference pulse")
    rises, falls = [], []
    for i in range(cells + 1):
        up = measure.crossings(t, wave[f"v(xtd.tap{i})"], level, "rise")
        down = measure.crossings(t, wave[f"v(xtd.tap{i})"], level, "fall")
        if up.size != 1 or down.size != 1:
            raise ModelBenchError(f"detector run: tap {i} did not carry the whole pulse")
        rises.append(up[0] - ref_rise[0])
        falls.append(down[0] - ref_fall[0])
    clock = measure.crossings(t, wave["v(xtd.ck0)"], level, "rise")
    if clock.size != 1:
        raise ModelBenchError("detector run: the flop clock did not rise once")
    fitted = slice(0, DETECTOR_FIT_TAPS)
    timing = phase.DetectorTiming.fit(rises[fitted], falls[fitted], clock[0] - ref_rise[0])
    print(f"detector: cell {timing.cell_rise_s * 1e12:.1f} ps rising, {timing.cell_fall_s * 1e12:.1f} ps "
          f"falling, tap 0 {timing.head_rise_s * 1e12:.0f} ps and the flop clock "
          f"{timing.clock_s * 1e12:.0f} ps after the reference", flush=True)
    return timing


# ---- fits

def interpolate(x, xs, ys):
    """np.interp(x, xs, ys) for one point, in plain floats and with numpy's own arithmetic, so
    that the lock sweep reads exactly the same values."""
    if x != x:
        return x
    if x < xs[0]:
        return ys[0]
    j = bisect.bisect_right(xs, x) - 1
    if j >= len(xs) - 1 or xs[j] == x:
        return ys[j]
    slope = (ys[j + 1] - ys[j]) / (xs[j + 1] - xs[j])
    return slope * (x - xs[j]) + ys[j]


class LineFit:
    """Tap 8 delay against vctrl for each band: a cubic in log D through the window, straight in
    log D beyond it."""

    def __init__(self, table):
        self.coeffs, self.ends, self.terms = {}, {}, {}
        for band, points in table.items():
            v = np.array([p[0] for p in points])
            d = np.array([p[1] for p in points])
            coeffs = np.polyfit(v, np.log(d), 3)
            fitted = np.exp(np.polyval(coeffs, v))
            worst = float(np.max(np.abs(fitted - d) / d))
            grid = np.linspace(v[0], v[-1], 200)
            if np.any(np.polyval(np.polyder(coeffs), grid) >= 0):
                raise ModelBenchError(f"band {band}: the fitted delay does not fall across the window")
            if worst > 0.01:
                raise ModelBenchError(f"band {band}: the delay fit misses a point by {100 * worst:.2f} %")
            self.coeffs[band] = coeffs
            self.ends[band] = (float(v[0]), float(v[-1]))
            self.terms[band] = ([float(a) for a in coeffs], [float(a) for a in np.polyder(coeffs)])
        print("line fit: worst miss " + ", ".join(
            f"band {b} {self.miss(b, table[b]) * 1e12:.1f} ps" for b in sorted(table)), flush=True)

    def miss(self, band, points):
        return max(abs(self(v, band) - d) for v, d in points)

    def __call__(self, v, band):
        # plain floats, because the lock sweep calls this once a cycle of every run
        coeffs, slope = self.terms[band]
        low, high = self.ends[band]
        edge = min(max(v, low), high)
        log_d = gain = 0.0
        for a in coeffs:
            log_d = log_d * edge + a
        for a in slope:
            gain = gain * edge + a
        return math.exp(log_d + gain * (v - edge))

    def window_range(self, band):
        low, high = self.ends[band]
        return self(high, band), self(low, band)

    def lock_point(self, band, delay_s):
        """vctrl at which the band's delay is DELAY_S, or None outside the window."""
        low, high = self.ends[band]
        if not self(high, band) <= delay_s <= self(low, band):
            return None
        for _ in range(60):
            middle = (low + high) / 2
            if self(middle, band) > delay_s:
                low = middle
            else:
                high = middle
        return (low + high) / 2


class PumpFit:
    """Net charge per cycle against phase error: straight lines between the measured errors and
    along the end segments beyond them, and a parabola through the nearest three held vctrl
    points (straight between two), held flat beyond the end points."""

    def __init__(self, curves):
        self.v = np.array(sorted(curves))
        self.held = [float(v) for v in self.v]
        self.curves = [curves[v] for v in self.v]
        for errors, charges in self.curves:
            if np.any(np.diff(errors) <= 0) or np.any(np.diff(charges) <= 0):
                raise ModelBenchError("pump charge does not rise with phase error: "
                                      + ", ".join(f"{q * 1e15:+.3f}" for q in charges) + " fC")
        self.lists = [([float(x) for x in errors], [float(q) for q in charges]) for errors, charges in self.curves]

    @staticmethod
    def _one(errors, charges, e):
        if e <= errors[0]:
            slope = (charges[1] - charges[0]) / (errors[1] - errors[0])
            return charges[0] + slope * (e - errors[0])
        if e >= errors[-1]:
            slope = (charges[-1] - charges[-2]) / (errors[-1] - errors[-2])
            return charges[-1] + slope * (e - errors[-1])
        return interpolate(e, errors, charges)

    def __call__(self, e, v):
        # plain floats, because the lock sweep calls this once a cycle of every run
        values = [self._one(errors, charges, e) for errors, charges in self.lists]
        if len(self.v) < 3:
            return interpolate(v, self.held, values)

        # The pump current bends with vctrl, so a straight line between the held points would
        # read it up to 2 % high in between (cp bench, fast).
        held = self.held
        v = min(max(v, held[0]), held[-1])
        i = min(max(bisect.bisect_left(held, v) - 2, 0), len(held) - 3)
        x0, x1, x2 = held[i:i + 3]
        y0, y1, y2 = values[i:i + 3]
        return float(y0 * (v - x1) * (v - x2) / ((x0 - x1) * (x0 - x2))
                     + y1 * (v - x0) * (v - x2) / ((x1 - x0) * (x1 - x2))
                     + y2 * (v - x0) * (v - x1) / ((x2 - x0) * (x2 - x1)))

    def at(self, v):
        return lambda e: self(e, v)

    def zero_charge(self, v):
        return self(0.0, v)

    def current(self, v):
        """Mean of the up and down pump currents from the largest errors at V (A)."""
        errors = self.curves[0][0]
        up = (self(errors[-1], v) - self(errors[-2], v)) / (errors[-1] - errors[-2])
        down = (self(errors[1], v) - self(errors[0], v)) / (errors[1] - errors[0])
        return (up + down) / 2


class NodeFit:
    def __init__(self, rows):
        self.v = np.array([r[0] for r in rows])
        self.c = np.array([r[1] for r in rows])
        self.g = np.array([r[2] for r in rows])
        if np.any(self.c <= 0) or np.any(self.g <= 0):
            raise ModelBenchError("capacitance or preset conductance on vctrl is not positive")
        self.held = [float(v) for v in self.v]
        self.listed = [float(c) for c in self.c]

    def __call__(self, v):
        return interpolate(v, self.held, self.listed)

    def preset_tau(self):
        middle = len(self.v) // 2
        return float(self.c[middle] / self.g[middle])


# ---- figures from the model

def bandwidth_sweep(line_fit, pump, node, frequencies, points=BANDWIDTH_POINTS):
    """[(band, f_ref, vctrl, k, f_bw)] at every lock point of every band inside the window.
    k is the share of a 5 ps phase step that the next cycle removes, mean of both signs."""
    rows = []
    for band in BANDS:
        fastest, slowest = line_fit.window_range(band)
        f_low = max(frequencies[0], 1 / slowest)
        f_high = min(frequencies[-1], 1 / fastest)
        if f_low > f_high:
            continue
        for f in np.linspace(f_low, f_high, points):
            period = 1 / f
            # The sweep's end points sit on the window's ends, and the static error can move them
            # a hair outside, so those two are held on the window's end.
            nearest_end = line_fit.ends[band][0 if period > fastest else 1]
            v_guess = line_fit.lock_point(band, period) or nearest_end
            e_lock = phase.static_error(pump.at(v_guess), period)
            v = line_fit.lock_point(band, period + e_lock) or nearest_end
            steps = (5e-12, -5e-12)
            after = [phase.phase_step(lambda x: line_fit(x, band), pump.at(v), node(v), period, v, step, 3)[1]
                     for step in steps]
            k = figures.loop_gain(after, steps, e_lock)
            rows.append((band, f, v, k, phase.bandwidth_hz(k, period)))
    if not rows:
        raise ModelBenchError("no band holds a lock point between 300 and 600 MHz")
    return rows


def sweep_frequencies(line_fit, pump, ladder, low, high):
    """Reference frequencies of the lock sweep from LOW to HIGH: a grid SWEEP_STEP_HZ apart, and
    for each band the frequency whose lock point lies just past V_lo or V_hi."""
    grid = list(np.arange(low, high + 1.0, SWEEP_STEP_HZ))
    for band in BANDS:
        for end, beyond in ((ladder["low"], 1 - SWEEP_PAST_END), (ladder["high"], 1 + SWEEP_PAST_END)):
            delay = line_fit(end, band)
            period = delay - phase.static_error(lambda e: pump(e, end), delay)
            f = beyond / period
            if low <= f <= high:
                grid.append(f)
    return sorted(grid)


def lock_sweep(line_fit, pump, node, detector, ctrl, ladder, vdd, frequencies, cycles=SWEEP_CYCLES):
    """[(f, count, table band, start band, start point, LockRun)] from enable over the range of
    FREQUENCIES, started in every band with vctrl at each START_POINTS of the ladder."""
    window = (ladder["low"], ladder["high"])
    tau = node.preset_tau()
    runs = []
    for f in sweep_frequencies(line_fit, pump, ladder, frequencies[0], frequencies[-1]):
        period = 1 / f
        found, count = detector.count(period, ctrl.first_index)
        if not found:
            raise ModelBenchError(f"the detector finds no transition at {f / 1e6:.1f} MHz")
        pick = phase.band_pick(count, ctrl.thresholds)
        for start in BANDS:
            for point in START_POINTS:
                run = phase.lock_from_enable(line_fit, pump, node, detector, ctrl, period, ladder["preset"], window,
                                             tau, vdd, cycles, start_band=start, v_start=ladder[point],
                                             period_check=LOCKDET_PERIOD_CHECK)
                runs.append((f, count, pick, start, point, run))
    return runs


def ripple_jitter(rows, supply_gains, ripple_v=RIPPLE_V, ripple_hz=RIPPLE_HZ):
    """[(band, f_ref, pp_s)]: tap 8 minus reference peak to peak for a supply sine. The ripple
    moves the line's delay by gain T dV, and the loop passes a delay move to the phase error
    through (z - 1) / (z - (1 - k))."""
    out = []
    for band, f, _, k, _ in rows:
        period = 1 / f
        z = np.exp(2j * np.pi * ripple_hz * period)
        amplitude = abs(supply_gains[band]) * period * ripple_v
        out.append((band, f, 2 * amplitude * abs((z - 1) / (z - (1 - k)))))
    return out


def sequence_parts(line_fit, pump, node, detector, ctrl, ladder, vdd):
    return dict(line_delay=line_fit, charge_of_error=pump, capacitance_of=node, detector=detector,
                ctrl=ctrl, v_preset=ladder["preset"], window=(ladder["low"], ladder["high"]),
                preset_tau_s=node.preset_tau(), vdd=vdd, period_check=LOCKDET_PERIOD_CHECK)


def reference_steps(parts):
    """Relock after a 300 to 600 MHz step and back, each applied well after lock."""
    results = []
    for f_from, f_to in ((300e6, 600e6), (600e6, 300e6)):
        run = phase.lock_from_enable(period_s=1 / f_from, cycles=STEP_CYCLE + AFTER_CYCLES,
                                     period_of=lambda n, a=f_from, b=f_to: 1 / (a if n < STEP_CYCLE else b),
                                     **parts)
        before = phase.lock_cycle(run.errors[:STEP_CYCLE])
        after = phase.lock_cycle(run.errors[STEP_CYCLE:])
        results.append((f_from, f_to, before, after, run))
    return results


def supply_dip(parts, supply_gains, f_ref=600e6):
    """Lock at F_REF, then a supply dip; the band before and after, and the relock if lost."""
    period = 1 / f_ref
    t_dip = (STEP_CYCLE + 0.25) * period
    found, count = parts["detector"].count(period, parts["ctrl"].first_index)
    band = phase.band_pick(count, parts["ctrl"].thresholds)
    run = phase.lock_from_enable(period_s=period, cycles=STEP_CYCLE + AFTER_CYCLES,
                                 supply_of=lambda t: DIP_V if t_dip <= t < t_dip + DIP_S else 0.0,
                                 supply_gain=supply_gains[band], **parts)
    bands = [b for n, _, b in run.states if n >= STEP_CYCLE]
    after = phase.lock_cycle(run.errors[STEP_CYCLE:])
    worst = float(np.nanmax(np.abs(run.errors[STEP_CYCLE:])))
    return band, bands, after, worst, run


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args()
    started = time.process_time()
    corner = spice.corner()
    vdd, folder = corner["vdd"], corner["dir"]
    print(f"model bench at {corner['name']}: {vdd} V, {corner['temp']} C", flush=True)
    ctrl = phase.Controller.from_rtl()
    print(f"controller: band thresholds {list(ctrl.thresholds)}, bias {ctrl.bias_cycles}, preset "
          f"{ctrl.preset_cycles}, lock {ctrl.lock_samples} and loss {ctrl.loss_samples} clk8 cycles", flush=True)

    # measure the blocks
    node_rows, ladder = measure_vctrl_node(vdd, folder)
    node = NodeFit(node_rows)
    pump = PumpFit(measure_pump(vdd, ladder["preset"], folder))
    detector = measure_detector(vdd, folder, corner["name"])
    table, supply_gains = measure_line(corner, folder)
    line_fit = LineFit(table)
    for v in pump.v:
        print(f"vctrl {v:.3f} V: pump current {pump.current(v) * 1e6:.1f} uA, zero-error charge "
              f"{pump.zero_charge(v) * 1e15:+.3f} fC ({pump.zero_charge(v) / pump.current(v) * 1e12:+.2f} ps)",
              flush=True)
    print(f"preset time constant {node.preset_tau() * 1e9:.1f} ns", flush=True)

    # sweep the bandwidth over every lock point
    frequencies = LOCK_FREQUENCIES_HZ
    rows = bandwidth_sweep(line_fit, pump, node, frequencies)
    for band in sorted({r[0] for r in rows}):
        mine = [r for r in rows if r[0] == band]
        low, high = min(mine, key=lambda r: r[4]), max(mine, key=lambda r: r[4])
        print(f"band {band}: {mine[0][1] / 1e6:.0f} to {mine[-1][1] / 1e6:.0f} MHz locks, k {low[3]:.3f} to "
              f"{high[3]:.3f}, bandwidth {low[4] / 1e6:.2f} MHz at {low[1] / 1e6:.0f} MHz "
              f"({pump.current(low[2]) * 1e6:.1f} uA) to {high[4] / 1e6:.2f} MHz at {high[1] / 1e6:.0f} MHz "
              f"({pump.current(high[2]) * 1e6:.1f} uA)", flush=True)

    # estimate the deterministic jitter from supply ripple
    jitter = ripple_jitter(rows, supply_gains)
    worst_jitter = max(jitter, key=lambda r: r[2])
    print(f"supply ripple of {1e3 * RIPPLE_V:.0f} mV amplitude at {RIPPLE_HZ / 1e6:.0f} MHz: tap 8 moves "
          f"{worst_jitter[2] * 1e12:.2f} ps peak to peak at worst (band {worst_jitter[0]}, "
          f"{worst_jitter[1] / 1e6:.0f} MHz)", flush=True)

    # run the lock sweep from enable, every start band
    sweep_started = time.process_time()
    runs = lock_sweep(line_fit, pump, node, detector, ctrl, ladder, vdd, frequencies)
    failed, harmonic, worst = [], 0, None
    for f in sorted({r[0] for r in runs}):
        mine = [r for r in runs if r[0] == f]
        slowest = None
        for _, count, pick, start, point, run in mine:
            flags = ", ".join(k for k, v in run.flags.items() if v) or "none"
            steps = sum(1 for before, now in zip(run.states, run.states[1:]) if now[1] == "step" != before[1])
            about = (f"{f / 1e6:.1f} MHz from band {start} at {point}: lock at cycle {run.lock_cycle}, band "
                     f"{run.final_band}, {steps} band steps, vctrl {run.final_v:.3f} V, flags {flags}")
            if run.harmonic:
                harmonic += 1
                print(f"{about}, harmonic: the line holds {run.final_delay_s * f:.2f} periods", flush=True)
            if run.lock_cycle is None or run.lock_cycle > SWEEP_CYCLES - 100 or not run.flags["lock"]:
                failed.append((f, start, point, run))
                print(f"{about}, no lock", flush=True)
                continue
            if slowest is None or run.lock_cycle > slowest[0]:
                slowest = (run.lock_cycle, start, point, steps, run.final_band)
            if worst is None or run.lock_cycle > worst[0]:
                worst = (run.lock_cycle, f, start, point)
        print(f"{f / 1e6:.1f} MHz, count {mine[0][1]}, table band {mine[0][2]}: {len(mine)} starts, slowest lock "
              + (f"at cycle {slowest[0]} from band {slowest[1]} at {slowest[2]} ({slowest[3]} band steps, band "
                 f"{slowest[4]})" if slowest else "none"), flush=True)
    print(f"lock sweep: {len(runs)} runs in {time.process_time() - sweep_started:.1f} CPU-s", flush=True)

    # step the reference and dip the supply once locked (design-review R10)
    parts = sequence_parts(line_fit, pump, node, detector, ctrl, ladder, vdd)
    for f_from, f_to, before, after, run in reference_steps(parts):
        print(f"reference step {f_from / 1e6:.0f} to {f_to / 1e6:.0f} MHz at cycle {STEP_CYCLE} (locked at "
              f"cycle {before}): relocked {after} cycles after the step, band {run.final_band}, flags "
              f"{', '.join(k for k, v in run.flags.items() if v) or 'none'}"
              + (", harmonic" if run.harmonic else ""), flush=True)
    band, bands, after, worst_error, run = supply_dip(parts, supply_gains)
    moved = sorted(set(bands) - {band})
    print(f"supply dip of {-1e3 * DIP_V:.0f} mV for {DIP_S * 1e9:.0f} ns at 600 MHz, band {band}: "
          f"{'band changed to ' + ', '.join(map(str, moved)) if moved else 'band unchanged'}, largest error "
          f"{worst_error * 1e12:.1f} ps, within 40 ps again {after} cycles after the dip, flags "
          f"{', '.join(k for k, v in run.flags.items() if v) or 'none'}", flush=True)

    cpu_min = (time.process_time() - started + children_cpu_s()) / 60
    print(f"bw_min_mhz = {min(r[4] for r in rows) / 1e6:.2f}")
    print(f"bw_max_mhz = {max(r[4] for r in rows) / 1e6:.2f}")
    print(f"dj_pp_ps = {worst_jitter[2] * 1e12:.2f}")
    print(f"harmonic_locks = {harmonic}")
    if failed:
        for f, start, point, run in failed:
            print(f"no lock at {f / 1e6:.1f} MHz from band {start} at {point} within {SWEEP_CYCLES} cycles "
                  f"(flags {run.flags}); lock_cycles is not given")
    else:
        print(f"worst lock: {worst[1] / 1e6:.1f} MHz from band {worst[2]} at {worst[3]}")
        print(f"lock_cycles = {worst[0]}")
    print(f"cpu_min = {cpu_min:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, measure.MeasureError, line.LineError, phase.PhaseError, ModelBenchError) as err:
        print(f"model bench failed: {err}", file=sys.stderr)
        sys.exit(1)
