#!/usr/bin/env python3
"""flaquad loop bench: settling, step and transistor runs, and the run from enable."""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import figures  # noqa: E402
import loop_decks as decks  # noqa: E402
import measure  # noqa: E402
import model as blocks  # noqa: E402
import phase  # noqa: E402
import spice  # noqa: E402
import tdc  # noqa: E402

ROOT = spice.ROOT
STDCELLS = spice.PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
PARENTS = ["dline.sp", "td.sp", "railc.sp", "qed.sp", "flaquad_core.sp"]
# the wrapper comes first so that its timescale covers the rest
RTL = ["flaquad_ctrl_cosim.sv", "flaquad_ctrl.sv", "flaquad_sync.sv", "flaquad_vote.sv",
       "flaquad_band.sv", "flaquad_seq.sv", "flaquad_encoder.sv"]

LOCK_WINDOW_S = 40e-12
WINDOW = (0.45, 0.62)
# the detector run holds one and a half clk8 periods at 300 MHz, for both of div8's edges
DETECTOR_S = 15e-9
FIT_POINTS = 7
FIT_HOLD = 4
FIT_SKIP = 2
FIT_PASSES = 6
FIT_MISS_S = 3e-12
# A fit still this far off after its trims has not converged, and the bench stops. At 300 MHz the
# check deck's step (T/50, 67 ps) leaves the trims scattering by 4 to 7 ps, so the 3 ps target
# above only ends the trims early.
FIT_FAIL_S = 10e-12
FIT_FIRST = 0.93
LOCKED_TAIL = 16
T_RAMP_S = 2e-9
T_ENABLE_S = 5e-9
# settling run: bias and the preset settle from zero before the enable
T_SETTLE_ENABLE_S = 2e-9
PRESET_S = 120e-9
# The settling run lasts about as long in time at both frequencies: 85 cycles at 600 MHz, where
# slow locked 59 cycles after run, and 60 at 300 MHz, where the longest took 24 (CI run of commit
# ca87166), each with the 16 locked cycles that the verdict needs.
SETTLING_S = 141.5e-9
SETTLING_MIN_CYCLES = 60
TRANSISTOR_CYCLES = 10
# Power is read with the detector off, over cycles 3 to 5 of the transistor run; the detector
# comes on before cycle 5 and its count is read at the first clk8 edge after cycle 5, which comes
# after cycle 7. The detector's word is whole two captures after it comes on (tt, 600 MHz), and once
# off, its supply current takes more than three cycles to die away, so it starts off.
TD_FROM = 5
COUNT_AFTER = 5
# The ten-cycle run is made where power is judged, at 600 MHz only: at 300 MHz it takes 3.4 to 5.4
# CPU-minutes a corner that CI's budget does not hold.
TRANSISTOR_FREF_HZ = 600e6
STEP_S = 100e-12
# the run's start settles before the step
STEP_LEAD = 16
STEP_CYCLES = 40
SETTLED_CYCLES = 16
# the rail hold run: settling from vpre, then six clk8 samples
HOLD_SETTLE = 24
HOLD_CYCLES = 48
# the lock window, so that a static error up to the limit can't flip a case's expected sign
OFFSET_S = 40e-12
# nodes held by an ideal or bridge source, which KLU can't take an .ic on
SOURCE_DRIVEN = re.compile(r"^(q\d+|qsign|ref_ok|we|wdata\d|addr\d|vdd|vss|src|rst_src|rst_n|clk8|tap\d|.*_a)$")

CTRL_IN = decks.CTRL_IN
CTRL_OUT = decks.CTRL_OUT
STATUS_ONLY = decks.STATUS_ONLY
SAVED = ["v(ref)", "v(tap3)", "v(tap8)", "v(vctrl)", "v(out0)", "v(out90)", "v(out180)", "v(out270)",
         "v(rst_n)", "v(td_en_a)", "v(run_a)", "v(preset_a)", "v(b0_a)", "v(b1_a)", "v(b2_a)",
         "v(lock_o)", "v(no_transition_o)", "v(hi)", "v(lo)", "v(harm)", "v(clk8)", "v(bias_en_a)",
         "v(xcore.vpre)", "v(ref_ok)", "i(VDD)"]


def build_ctrl(folder, band=None):
    """Compile the controller and its co-simulation wrapper for Icarus; with BAND, the bench's
    wrapper that starts it at the band choice."""
    sources = [str(ROOT / "rtl" / name) for name in RTL]
    top = ["-s", "flaquad_ctrl_cosim"]
    if band is not None:
        sources = [str(ROOT / "bench" / "cosim" / "ctrl_at_band.sv")] + sources
        top = ["-s", "ctrl_at_band", f"-Pctrl_at_band.Band={band}"]
    missing = [s for s in sources if not Path(s).exists()]
    if missing:
        raise spice.SpiceError(f"controller sources missing: {', '.join(missing)}")
    out = Path(folder) / "ctrl.vvp"
    proc = subprocess.run(["iverilog", "-g2012", *top, "-o", str(out)] + sources,
                          capture_output=True, text=True)
    if proc.returncode != 0:
        raise spice.SpiceError(f"iverilog failed:\n{proc.stdout}{proc.stderr}")
    return out


def startup_deck(fref_hz, duty, cycles, vdd, ctrl_delay_s):
    period = 1.0 / fref_hz
    t_stop = T_ENABLE_S + cycles * period
    edge = 40e-12
    high = duty * period - edge
    core_ports = decks.core_ports([f"q{i}" for i in range(64)], suffix="_a")
    # logic outputs through real kit buffers into the core
    buffers = "\n".join(f"Xb_{name} {name}_a {name}_o VDD 0 sg13g2_buf_2"
                        for name in CTRL_OUT if name not in STATUS_ONLY)
    status = "\n".join(f"C_{name} {name}_o 0 5f" for name in CTRL_OUT if name in STATUS_ONLY)
    loads = "\n".join(f"Xload{p} out{p} 0 cap_cmim w=10u l=10u" for p in (0, 90, 180, 270))
    half = vdd / 2

    # stop every 25 cycles to report progress and keep the waveform so far
    marks = [T_ENABLE_S + k * period for k in range(25, cycles, 25)]
    stops = "\n".join(f"stop when time = {m:.4e}" for m in marks)
    progress = "\n".join(
        f"echo progress: {k * 25} of {cycles} cycles\nrusage time\nwrdata loop.txt {' '.join(SAVED)}\nresume"
        for k in range(1, len(marks) + 1))
    return f"""flaquad loop at {fref_hz / 1e6:.0f} MHz, duty {duty:.2f}
{spice.includes(PARENTS)}
.include {STDCELLS}

* supply ramp from zero, so the run starts as the chip powers up
VDD VDD 0 pwl(0 0 {T_RAMP_S} {{vdd}})
Vss VSS 0 0

* reference with real edges and source impedance; the pin is driven by a copy of the line's
* restoring inverter on flaquad's supply, as its condition of use says
Vref refsrc 0 pulse(0 {{vdd}} 2n {edge} {edge} {high} {period})
Rref refsrc refin 50
Xdrv1p refb refin VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
Xdrv1n refb refin 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Xdrv2p ref refb VDD VDD sg13_lv_pmos w=6u l=0.13u ng=1 m=1
Xdrv2n ref refb 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 m=1

* converter enable
Ven rst_src 0 pwl(0 0 {T_ENABLE_S} 0 {T_ENABLE_S + 100e-12} {{vdd}})
Ren rst_src rst_n 1k
Cen rst_n 0 5f

Xcore {core_ports} flaquad_core
{loads}

* controller, co-simulated, with the delay of routed logic; ref_ok comes from the core's one-shot
{decks.register_idle()}
aadc [{" ".join(CTRL_IN)}] [{" ".join("d_" + n for n in CTRL_IN)}] bridge_in
.model bridge_in adc_bridge(in_low={half} in_high={half} rise_delay=1p fall_delay=1p)
actrl [{" ".join("d_" + n for n in CTRL_IN)}] [{" ".join("d_" + n for n in CTRL_OUT)}] ctrl_model
.model ctrl_model d_cosim simulation="ivlng" sim_args=["ctrl.vvp"] delay={ctrl_delay_s}
adac [{" ".join("d_" + n for n in CTRL_OUT)}] [{" ".join(n + "_o" for n in CTRL_OUT)}] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
{buffers}
{status}

.option klu
.control
set xtrtol=7
set wr_singlescale
set wr_vecnames
save {" ".join(SAVED)}
{stops}
tran {period / 50} {t_stop} uic
{progress}
wrdata loop.txt {" ".join(SAVED)}
.endc
.end
"""


def harmonic_share(t, ref, tap3, period, level):
    """Lag of tap 3 behind the reference as a share of the period, one value per tap 3 edge.
    About 3/8 at the fundamental; about 3/4 when the line holds two periods."""
    ref_edges = measure.crossings(t, ref, level, "rise")
    tap_edges = measure.crossings(t, tap3, level, "rise")
    lags = []
    for edge in tap_edges:
        before = ref_edges[ref_edges <= edge]
        if before.size:
            lags.append((edge - before[-1]) / period)
    if not lags:
        raise measure.MeasureError("tap 3 shows no edge after a reference edge")
    return np.array(lags)


def loop_figures(wave, fref_hz, vdd, t_enable=T_ENABLE_S):
    """Figures of a loop run. lock_cycles and spe_ps are None, with the reason in no_lock, when the
    run does not hold the fundamental within the window for its last 32 cycles or more."""
    t = wave["time"]
    period = 1.0 / fref_hz
    level = vdd / 2
    ref_edges = measure.crossings(t, wave["v(ref)"], level, "rise")
    ref_edges = ref_edges[ref_edges > t_enable]
    if ref_edges.size < 50:
        raise measure.MeasureError(f"only {ref_edges.size} reference edges after enable")
    fb_edges = measure.crossings(t, wave["v(tap8)"], level, "rise")
    errors = measure.pair_edges(ref_edges, fb_edges, period)

    # power and the offset of tap 8 over the last 32 cycles, where the detector is off
    tail = errors[-32:]
    power = measure.average_power(t, -wave["i(VDD)"], vdd, ref_edges[-33], ref_edges[-1])
    offset = float(np.mean(tail)) if not np.any(np.isnan(tail)) else None

    # rising-edge spacings and duty of the four outputs over the last 16 cycles
    rises = [measure.crossings(t, wave[f"v(out{p})"], level, "rise") for p in (0, 90, 180, 270)]
    start = ref_edges[-17]
    rises = [r[r > start] for r in rises]
    spacing = figures.phase_spacing(rises, period)
    duty = [measure.duty(t[t > start], wave[f"v(out{p})"][t > start], level) for p in (0, 90, 180, 270)]
    fig = {
        "lock_cycles": None,
        "spe_ps": None,
        "no_lock": None,
        "offset_ps": None if offset is None else offset * 1e12,
        "power_mw": power * 1e3,
        "spacing_ps": np.abs(spacing) * 1e12,
        "duty_pct": [100 * float(np.mean(d)) for d in duty],
    }

    # the lag of tap 3 tells the fundamental from a line that holds two periods
    lag = harmonic_share(t, wave["v(ref)"], wave["v(tap3)"], period, level)[-16:]
    locked, fig["no_lock"] = figures.lock_verdict(errors, lag, 32, LOCK_WINDOW_S)
    if locked is not None:
        fig["lock_cycles"] = locked
        fig["spe_ps"] = measure.static_phase_error(errors, locked) * 1e12
    return fig


def band_thresholds():
    """Least count of bands 1 to 7, read from the controller's shipped table."""
    return list(phase.band_thresholds((ROOT / "rtl" / "flaquad_ctrl.sv").read_text()))


def edges_before(events, times):
    """For each time, the last event before it (NaN where there is none)."""
    events = np.asarray(events, dtype=float)
    idx = np.searchsorted(events, times) - 1
    out = np.full(len(times), np.nan)
    ok = idx >= 0
    out[ok] = events[idx[ok]]
    return out


def edges_after(events, times):
    """For each time, the first event after it (NaN where there is none)."""
    events = np.asarray(events, dtype=float)
    idx = np.searchsorted(events, times)
    out = np.full(len(times), np.nan)
    ok = idx < events.size
    out[ok] = events[idx[ok]]
    return out


def line_delays(t, ref, tap3, tap5, tap8, level, edge, t_from, t_to):
    """Delays ref -> tap 8 of every EDGE whose tap 8 crossing lies in (t_from, t_to), taken as
    ref -> tap 3 -> tap 5 -> tap 8, each part shorter than a period up to D = 2.6 T, so the
    pairing is unique."""
    ref_e = measure.crossings(t, ref, level, edge)
    tap3_e = measure.crossings(t, tap3, level, edge)
    tap5_e = measure.crossings(t, tap5, level, edge)
    tap8_e = measure.crossings(t, tap8, level, edge)
    tap8_e = tap8_e[(tap8_e > t_from) & (tap8_e < t_to)]
    start = edges_before(ref_e, edges_before(tap3_e, edges_before(tap5_e, tap8_e)))
    d = tap8_e - start
    d = d[np.isfinite(d)]
    if d.size == 0:
        raise measure.MeasureError(f"no {edge} edge crossed the line between {t_from:.4g} and {t_to:.4g} s")
    return d


def receiver_delays(wave, level, edge, t_from, t_to):
    """refd -> fb delays of every EDGE whose tap 8 crossing lies in (t_from, t_to): the line's
    delay as the pfd sees it behind its two receivers."""
    t = wave["time"]

    def cross(name):
        return measure.crossings(t, wave[f"v({name})"], level, edge)

    tap8_e = cross("tap8")
    tap8_e = tap8_e[(tap8_e > t_from) & (tap8_e < t_to)]
    ref_e = edges_before(cross("ref"), edges_before(cross("tap3"), edges_before(cross("tap5"), tap8_e)))
    d = edges_after(cross("fb"), tap8_e) - edges_after(cross("refd"), ref_e)
    d = d[np.isfinite(d)]
    if d.size == 0:
        raise measure.MeasureError(f"no {edge} edge reached fb between {t_from:.4g} and {t_to:.4g} s")
    return d


def edge_time(t, v, vdd, t_from, t_to):
    """Mean 20-80 % rise time of V's rising edges in (t_from, t_to)."""
    low = measure.crossings(t, v, 0.2 * vdd, "rise")
    high = measure.crossings(t, v, 0.8 * vdd, "rise")
    low = low[(low > t_from) & (low < t_to)]
    times = [high[high > x][0] - x for x in low if np.any(high > x)]
    if not times:
        raise measure.MeasureError("no rising edge to time")
    return float(np.mean(times))


def detector_word(fref_hz, duty, vdd, folder):
    """The transistor detector's word at this corner and frequency, its count and band, and
    div8's delay from ref_i falling."""
    period = 1.0 / fref_hz
    cycles = max(8, math.ceil(DETECTOR_S / period))
    spice.run(decks.detector(period, duty, vdd, cycles), "detector", folder)
    wave = spice.read_wrdata(Path(folder) / "detector.txt")
    t = wave["time"]
    level = vdd / 2
    rises = measure.crossings(t, wave["v(ref_i)"], level, "rise")
    if rises.size < 3:
        raise measure.MeasureError("the detector run shows fewer than three ref_i edges")
    # The count of a period close to a cell boundary may step by one from cycle to cycle, as the
    # controller's vote allows; take the word of the last three cycles' most common count.
    words, counts = [], []
    for r in rises[-3:]:
        at = np.searchsorted(t, r + 0.5 * period)
        words.append([int(wave[f"v(q{i})"][at] > level) for i in range(decks.TAPS)])
        found, count = tdc.encode(words[-1])
        if not found:
            raise measure.MeasureError("the detector word holds no transition")
        counts.append(count)
    if max(counts) - min(counts) > 1:
        raise measure.MeasureError(f"the detector's count still moves in its last three cycles: {counts}")
    count = max(set(counts), key=counts.count)
    word = words[len(counts) - 1 - counts[::-1].index(count)]

    # div8: each clk8 edge against the ref_i falling edge before it
    falls = measure.crossings(t, wave["v(ref_i)"], level, "fall")
    div = {}
    for edge in ("rise", "fall"):
        clk = measure.crossings(t, wave["v(clk8)"], level, edge)
        clk = clk[clk > 2e-9]
        if clk.size == 0:
            raise measure.MeasureError(f"clk8 shows no {edge} edge")
        div[f"{edge}_s"] = float(np.mean(clk - edges_before(falls, clk)))
    div["edge_s"] = edge_time(t, wave["v(clk8)"], vdd, 2e-9, t[-1]) / 0.6
    return {"word": word, "count": count, "counts": counts, "div": div}


def window_points(vdd, points=FIT_POINTS):
    return list(np.linspace(WINDOW[0] * vdd, WINDOW[1] * vdd, points))


def stepped_delays(wave, vdd, period, points, hold, missing=None, receivers=False):
    """Tap 8's rise and fall delay and 20-80 rise time at each vctrl step of a stepped run, from the
    pin or, with RECEIVERS, from refd to fb. A step with no edge through the line raises, or with
    MISSING gets MISSING's delays instead."""
    t = wave["time"]
    rise, fall, edge = [], [], []
    for k in range(len(points)):
        t_from = 0.2e-9 + (k * hold + FIT_SKIP) * period
        t_to = 0.2e-9 + (k + 1) * hold * period
        try:
            if receivers:
                rise.append(float(np.mean(receiver_delays(wave, vdd / 2, "rise", t_from, t_to))))
                fall.append(float(np.mean(receiver_delays(wave, vdd / 2, "fall", t_from, t_to))))
            else:
                args = (t, wave["v(ref)"], wave["v(tap3)"], wave["v(tap5)"], wave["v(tap8)"], vdd / 2)
                rise.append(float(np.mean(line_delays(*args, "rise", t_from, t_to))))
                fall.append(float(np.mean(line_delays(*args, "fall", t_from, t_to))))
        except measure.MeasureError:
            if missing is None:
                raise
            rise.append(missing[0][k])
            fall.append(missing[1][k])
        edge.append(edge_time(t, wave["v(tap8)"], vdd, t_from, t_to) if missing is None else np.nan)
    return np.array(rise), np.array(fall), np.array(edge)


def fit_line(band, fref_hz, duty, vdd, folder):
    """Tap 8's delays against vctrl on transistors, and a behavioural line that matches them as the
    pfd sees them, behind its receivers."""
    period = 1.0 / fref_hz
    points = window_points(vdd)
    # Hold the first point twice and drop the first hold: the taps start from an operating point
    # that no edge has passed through, and the receivers miss that first short pulse.
    stepped = [points[0]] + points
    spice.run(decks.line_fit(band, stepped, period, duty, vdd, FIT_HOLD), f"linefit_b{band}", folder)
    wave = spice.read_wrdata(Path(folder) / "linefit.txt")
    rise, fall, edge = (x[1:] for x in stepped_delays(wave, vdd, period, stepped, FIT_HOLD))
    seen_rise, seen_fall, _ = (x[1:] for x in stepped_delays(wave, vdd, period, stepped, FIT_HOLD, receivers=True))
    fit = {"band": band, "vctrl": points, "rise_s": rise, "fall_s": fall, "edge_s": float(np.mean(edge)),
           "skew_s": seen_rise - rise}
    print(f"band {band}: receivers add {np.min(fit['skew_s']) * 1e12:+.1f} to {np.max(fit['skew_s']) * 1e12:+.1f} ps "
          "to the line's delay", flush=True)
    # a behavioural stage adds about its input's edge to the ramp, so start a little short
    fit["stage_rise_s"] = FIT_FIRST * rise / 8
    fit["stage_fall_s"] = FIT_FIRST * fall / 8

    # Trim the behavioural stages until the receivers pass on the transistor line's delays. Its
    # tap 8 edge is not the transistors', so matching the taps alone moved the lock point by up
    # to 15 ps at slow, 300 MHz.
    # a step whose edge the behavioural line lost counts as a fifth too slow
    lost = (1.2 * np.r_[seen_rise[0], seen_rise], 1.2 * np.r_[seen_fall[0], seen_fall])
    for attempt in range(FIT_PASSES):
        spice.run(decks.line_check(fit, stepped, period, duty, vdd, FIT_HOLD), f"linecheck_b{band}", folder)
        check = spice.read_wrdata(Path(folder) / "linecheck.txt")
        b_rise, b_fall, _ = (x[1:] for x in stepped_delays(check, vdd, period, stepped, FIT_HOLD,
                                                            missing=lost, receivers=True))
        miss = max(np.max(np.abs(b_rise - seen_rise)), np.max(np.abs(b_fall - seen_fall)))
        print(f"band {band}: behavioural line off by {miss * 1e12:.2f} ps after {attempt} trims", flush=True)
        if attempt == 0 or miss < best[0]:
            best = (miss, fit["stage_rise_s"], fit["stage_fall_s"])
        if miss < FIT_MISS_S:
            break
        if attempt + 1 < FIT_PASSES:
            fit["stage_rise_s"] = fit["stage_rise_s"] + (seen_rise - b_rise) / 8
            fit["stage_fall_s"] = fit["stage_fall_s"] + (seen_fall - b_fall) / 8

    # keep the closest trim
    fit["miss_s"], fit["stage_rise_s"], fit["stage_fall_s"] = best
    if fit["miss_s"] >= FIT_FAIL_S:
        raise measure.MeasureError(f"band {band}: the behavioural line is still {fit['miss_s'] * 1e12:.2f} ps off "
                                   f"after {FIT_PASSES - 1} trims, so no figure of the settling run can rest on it")
    if fit["miss_s"] >= FIT_MISS_S:
        print(f"band {band}: the settling run takes the closest trim, {fit['miss_s'] * 1e12:.2f} ps off", flush=True)
    return fit


def band_code(wave, vdd, at):
    """Band code on the controller's outputs at the sample indices AT."""
    bits = [(wave[f"v(b{i}_o)"][at] > vdd / 2).astype(int) for i in range(3)]
    return bits[0] + 2 * bits[1] + 4 * bits[2]


def settling_figures(wave, fref_hz, vdd, band, fit):
    """Cycles from the band choice (run rising) to lock, the band held, harmonic check, and the
    loop path's power and vctrl over the last cycles.

    The pfd sees fb - refd. The transistor line at the same vctrl gives the same fb - refd with
    its own receiver skew, so tap 8 - ref at the pin is fb - refd less the transistors' skew."""
    t = wave["time"]
    period = 1.0 / fref_hz
    level = vdd / 2
    run = measure.crossings(t, wave["v(run_o)"], level, "rise")
    if run.size == 0:
        raise measure.MeasureError("run never rose: the controller chose no band")
    ref_edges = measure.crossings(t, wave["v(ref)"], level, "rise")
    ref_edges = ref_edges[ref_edges > run[0]]
    if ref_edges.size < LOCKED_TAIL + 8:
        raise measure.MeasureError(f"only {ref_edges.size} reference edges after run")
    refd_edges = measure.crossings(t, wave["v(refd)"], level, "rise")
    refd_edges = refd_edges[refd_edges > run[0]]
    fb_edges = measure.crossings(t, wave["v(fb)"], level, "rise")
    vctrl_at = np.interp(refd_edges, t, wave["v(vctrl)"])
    errors = figures.pin_errors(refd_edges, fb_edges, vctrl_at, fit["vctrl"], fit["skew_s"], period)
    after = np.nonzero(t > run[0])[0]
    bands = sorted(set(band_code(wave, vdd, after).tolist()))
    fig = {"errors": errors, "bands": bands, "settle_cycles": None, "no_lock": None}
    if bands != [band]:
        fig["no_lock"] = f"the controller held bands {bands} after run; the line was fitted at band {band} only"
        return fig
    lag = harmonic_share(t, wave["v(ref)"], wave["v(tap3)"], period, level)[-16:]
    fig["settle_cycles"], fig["no_lock"] = figures.lock_verdict(errors, lag, LOCKED_TAIL, LOCK_WINDOW_S)
    fig["power_mw"] = 1e3 * measure.average_power(t, -wave["i(vdd)"], vdd, ref_edges[-17], ref_edges[-1])
    fig["vctrl"] = float(np.mean(wave["v(vctrl)"][t > ref_edges[-9]]))
    fig["offset_ps"] = float(np.mean(errors[-16:])) * 1e12
    return fig


def band_choice_cycles(folder):
    """Reference cycles from enable to run, from the controller's own bench (tb/ctrl_tb.sv)."""
    sources = [str(ROOT / "rtl" / name) for name in RTL] + [str(ROOT / "tb" / "ctrl_tb.sv")]
    out = Path(folder) / "ctrl_tb.vvp"
    proc = subprocess.run(["iverilog", "-g2012", "-s", "ctrl_tb", "-o", str(out)] + sources,
                          capture_output=True, text=True)
    if proc.returncode != 0:
        raise spice.SpiceError(f"iverilog failed on the controller's bench:\n{proc.stdout}{proc.stderr}")
    table = ROOT / "tb" / "model_tt.txt"
    proc = subprocess.run(["vvp", "-n", str(out), f"+model_table={table}"], capture_output=True, text=True, cwd=folder)
    found = re.findall(r"^band_choice_cycles = (\d+)\s*$", proc.stdout, re.M)
    if proc.returncode != 0 or len(found) != 1:
        raise spice.SpiceError("the controller's bench gave no band_choice_cycles line")
    return int(found[0])


def last_node_values(path):
    """Every node voltage at the last point of a wrdata file written with 'all'."""
    wave = spice.read_wrdata(path)
    values = {}
    for name, column in wave.items():
        node = name[2:-1] if name.startswith("v(") else name
        if name == "time" or "#" in name or name.startswith("i(") or SOURCE_DRIVEN.match(node):
            continue
        values[node] = float(column[-1])
    if "vctrl" not in values:
        raise spice.SpiceError(f"{path} holds no vctrl")
    return values


def transistor_figures(wave, fref_hz, vdd, fit):
    """Per compared cycle: tap 8 - ref, the change of vctrl that the pump made, and that change as
    the change of tap 8's delay it gives (the line's gain at that vctrl). vctrl is averaged over
    the quiet part of each cycle, before the reference edge that starts the next compare."""
    t = wave["time"]
    period = 1.0 / fref_hz
    level = vdd / 2
    ref_edges = measure.crossings(t, wave["v(ref)"], level, "rise")
    fb_edges = measure.crossings(t, wave["v(tap8)"], level, "rise")
    errors = measure.pair_edges(ref_edges, fb_edges, period)
    quiet = []
    for edge in ref_edges:
        keep = (t > edge - 0.45 * period) & (t < edge - 0.1 * period)
        quiet.append(float(np.mean(wave["v(vctrl)"][keep])) if np.count_nonzero(keep) > 1 else np.nan)
    quiet = np.array(quiet)
    gain = np.gradient(fit["rise_s"], fit["vctrl"])
    rows = []
    for n in range(1, ref_edges.size - 1):
        dv = quiet[n + 1] - quiet[n]
        if not (np.isfinite(errors[n]) and np.isfinite(dv)):
            continue
        rows.append((errors[n], dv, dv * float(np.interp(quiet[n], fit["vctrl"], gain))))
    if len(rows) < 4:
        raise measure.MeasureError(f"only {len(rows)} compared cycles in the transistor run")
    return np.array(rows)


def settling_run(fref_hz, duty, cycles, c):
    """Detector word, line fit and the settling run at one frequency and duty."""
    folder = c["dir"]
    vdd = c["vdd"]
    det = detector_word(fref_hz, duty, vdd, folder)
    band = phase.band_pick(det["count"], band_thresholds())
    print(f"detector count {det['count']} (last cycles {det['counts']}): band {band}; "
          f"div8 delay {det['div']['rise_s'] * 1e12:.0f} ps", flush=True)
    fit = fit_line(band, fref_hz, duty, vdd, folder)
    build_ctrl(folder, band)
    period = 1.0 / fref_hz
    spice.run(decks.settling(fit, det, period, duty, vdd, math.ceil(PRESET_S / period), 0.0), "preset", folder)
    preset = last_node_values(Path(folder) / "preset.txt")
    spice.run(decks.settling(fit, det, period, duty, vdd, cycles, T_SETTLE_ENABLE_S, start=preset),
              "settling", folder)
    wave = spice.read_wrdata(Path(folder) / "settling.txt")
    fig = settling_figures(wave, fref_hz, vdd, band, fit)
    fig["preset"] = preset
    return det, band, fit, fig


def run_loop(fref_hz, duty, cycles):
    c = spice.corner()
    build_ctrl(c["dir"])
    print(f"loop: {c['name']}, {fref_hz / 1e6:.0f} MHz, duty {duty:.2f}, {cycles} reference cycles", flush=True)
    started = time.process_time()
    spice.run(startup_deck(fref_hz, duty, cycles, c["vdd"], ctrl_delay_s=1e-9), "loop")
    cpu_min = (time.process_time() - started + children_cpu_s()) / 60
    wave = spice.read_wrdata(c["dir"] / "loop.txt")
    fig = loop_figures(wave, fref_hz, c["vdd"])
    print("spacing error of 0-90, 90-180, 180-270, 270-0 (ps): "
          + ", ".join(f"{s:.1f}" for s in fig["spacing_ps"]))
    print("duty of out0, out90, out180, out270 (%): " + ", ".join(f"{d:.2f}" for d in fig["duty_pct"]))
    if fig["offset_ps"] is not None:
        print(f"tap 8 minus reference over the last 32 cycles: {fig['offset_ps']:+.1f} ps")
    print(f"cpu_min = {cpu_min:.1f}")
    print(f"power_mw = {fig['power_mw']:.3f}")
    if fig["no_lock"]:
        print(f"loop: {fig['no_lock']}; lock_cycles and spe_ps are not given")
        return
    print(f"lock_cycles = {fig['lock_cycles']}")
    print(f"spe_ps = {fig['spe_ps']:.2f}")


def registered_count(wave, vdd, after_s):
    """The co-simulated encoder's count at the first clk8 rising edge after AFTER_S."""
    t = wave["time"]
    clk8 = measure.crossings(t, wave["v(clk8)"], vdd / 2, "rise")
    clk8 = clk8[clk8 > after_s]
    if clk8.size == 0:
        raise measure.MeasureError("no clk8 edge after the detector came on in the transistor run")
    at = min(np.searchsorted(t, clk8[0]), t.size - 1)
    bits = [int(wave[f"v(code{b})"][at] > vdd / 2) for b in range(7)]
    if not bits[6]:
        raise measure.MeasureError("the encoder found no transition at the first clk8 edge after cycle 5")
    return sum(bit << b for b, bit in enumerate(bits[:6])), float(clk8[0])


def transistor_case(band, v_start, fref_hz, duty, fit, c):
    """The ten-cycle run of every block on transistors: per-cycle rows, the power before the
    detector comes on, and its count after."""
    period = 1.0 / fref_hz
    top = build_encoder(c["dir"])
    spice.run(decks.transistor("transistor", band, TD_FROM, v_start, period, duty, c["vdd"],
                               TRANSISTOR_CYCLES, top), "transistor", c["dir"])
    wave = spice.read_wrdata(Path(c["dir"]) / "transistor.txt")
    rows = transistor_figures(wave, fref_hz, c["vdd"], fit)
    t = wave["time"]
    ref_edges = measure.crossings(t, wave["v(ref)"], c["vdd"] / 2, "rise")
    if ref_edges.size < TRANSISTOR_CYCLES:
        raise measure.MeasureError(f"the transistor run shows {ref_edges.size} reference edges")
    count, count_at = registered_count(wave, c["vdd"], ref_edges[COUNT_AFTER])
    return {"rows": rows, "count": count, "count_at_cycle": float((count_at - ref_edges[0]) * fref_hz),
            "power_mw": 1e3 * measure.average_power(t, -wave["i(vdd)"], c["vdd"], ref_edges[3], ref_edges[TD_FROM])}


def build_encoder(folder):
    """Compile the detector's encoder alone for Icarus (bench/cosim/tdc_encoder_top.sv)."""
    out = Path(folder) / "encoder.vvp"
    sources = [str(ROOT / "bench" / "cosim" / "tdc_encoder_top.sv"), str(ROOT / "rtl" / "flaquad_encoder.sv")]
    proc = subprocess.run(["iverilog", "-g2012", "-s", "tdc_encoder_top", "-o", str(out)] + sources,
                          capture_output=True, text=True)
    if proc.returncode != 0:
        raise spice.SpiceError(f"iverilog failed on the encoder:\n{proc.stdout}{proc.stderr}")
    return out.name


def run_two(fref_hz, duty, settling_only):
    """Settling run, the ten-cycle run on transistors, then the step run."""
    c = spice.corner()
    started = time.process_time()
    print(f"loop: {c['name']}, {fref_hz / 1e6:.0f} MHz, duty {duty:.2f}: settling run", flush=True)
    det, band, fit, fig = settling_run(fref_hz, duty, max(SETTLING_MIN_CYCLES, math.ceil(SETTLING_S * fref_hz)), c)
    choice = band_choice_cycles(c["dir"])
    if "offset_ps" not in fig:
        print(f"loop: {fig['no_lock']}; lock_cycles, spe_ps, power_mw and step_err_pct are not given")
        print(f"cpu_min = {(time.process_time() - started + children_cpu_s()) / 60:.1f}")
        return
    print(f"settling run: band {band}, tap 8 minus reference over its last 16 cycles {fig['offset_ps']:+.1f} ps, "
          f"vctrl {fig['vctrl']:.4f} V, loop path {fig['power_mw']:.2f} mW")
    if fig["no_lock"]:
        print(f"loop: {fig['no_lock']}; lock_cycles is not given")
    else:
        print(f"settling run: lock {fig['settle_cycles']} cycles after run, plus {choice} from enable to run "
              "(controller's bench)")
        print(f"lock_cycles = {choice + fig['settle_cycles']}")

    if settling_only:
        print(f"cpu_min = {(time.process_time() - started + children_cpu_s()) / 60:.1f}")
        return

    rows = None
    if fref_hz == TRANSISTOR_FREF_HZ:
        # Every block on transistors, tap 8 aimed late past the static error so the correction must
        # pull it in.
        vctrl = np.array(fit["vctrl"])
        gain = float(np.interp(fig["vctrl"], vctrl, np.gradient(fit["rise_s"], vctrl)))
        v_start = fig["vctrl"] + (OFFSET_S - fig["offset_ps"] * 1e-12) / gain
        print(f"transistor run, tap 8 aimed {OFFSET_S * 1e12:+.0f} ps from the pin (vctrl {v_start:.4f} V), "
              f"detector on from cycle {TD_FROM}", flush=True)
        case = transistor_case(band, v_start, fref_hz, duty, fit, c)
        rows = case["rows"]
        print("  tap 8 - ref (ps):       " + " ".join(f"{e * 1e12:6.1f}" for e in rows[:, 0]))
        print("  correction (ps/cycle):  " + " ".join(f"{x * 1e12:6.2f}" for x in rows[:, 2]))
        print(f"power_mw = {case['power_mw']:.3f}")

        # the count the controller would register, against this bench's detector run and its band
        count_band = phase.band_pick(case["count"], band_thresholds())
        count_errors = figures.count_errors(case["count"], det["count"], count_band, band)
        print(f"  count {case['count']} at the clk8 edge of cycle {case['count_at_cycle']:.1f} (band {count_band}), "
              f"detector run {det['count']} (band {band})")
        print(f"count_errors = {count_errors}")
    else:
        print(f"transistor run: made at {TRANSISTOR_FREF_HZ / 1e6:.0f} MHz only, not here", flush=True)

    # loop path from lock through a reference step
    v_lock = fig["vctrl"]
    print(f"step run: {STEP_S * 1e12:.0f} ps reference step after {STEP_LEAD} cycles from vctrl "
          f"{v_lock:.4f} V, {STEP_CYCLES} cycles", flush=True)
    step = step_run(fref_hz, duty, band, fit, v_lock, c)
    errors, settled, predicted = step["errors"], step["settled"], step["predicted"]
    shown = range(0, STEP_CYCLES, max(1, STEP_CYCLES // 16))
    print("  cycle:              " + " ".join(f"{n:6d}" for n in shown))
    print("  transistors (ps):   " + " ".join(f"{errors[n] * 1e12:6.1f}" for n in shown))
    print("  model (ps):         " + " ".join(f"{predicted[n] * 1e12:6.1f}" for n in shown))
    rest = float(np.mean(settled))
    print(f"  settled error over the last {SETTLED_CYCLES} cycles: mean {rest * 1e12:+.2f} ps, "
          f"{np.min(settled) * 1e12:+.1f} to {np.max(settled) * 1e12:+.1f} ps")
    print("  rising-edge spacing less T/4 over the last 16 cycles, worst (ps): "
          + ", ".join(f"{x:+.1f}" for x in step["spacing_ps"]) + " (0-90, 90-180, 180-270, 270-0)")
    print("  duty of ph0, ph90, ph180, ph270 (%): " + ", ".join(f"{d:.2f}" for d in step["duty_pct"]))
    print(f"spacing_err_ps = {np.max(np.abs(step['spacing_ps'])):.2f}")
    print(f"spe_ps = {figures.spe_ps(errors, SETTLED_CYCLES):.2f}")
    print(f"step_err_pct = {step['step_err_pct']:.1f}")

    if rows is not None:
        # the transistor run's first correction, judged against the loop's own rest point
        first = rows[0, 0] - rest
        sign_errors = figures.sign_errors(rows[0, 0], rest, rows[0, 2])
        print(f"  first cycle {rows[0, 0] * 1e12:+.1f} ps, {first * 1e12:+.1f} ps from the rest point, "
              f"correction {rows[0, 2] * 1e12:+.2f} ps: sign {'right' if not sign_errors else 'WRONG'}")
        print(f"sign_errors = {sign_errors}")
    print(f"cpu_min = {(time.process_time() - started + children_cpu_s()) / 60:.1f}")


def output_spacing(wave, vdd, period, ref_edges, cycles=16):
    """Worst rising-edge spacing less T/4 of ph0 to ph90, ph90 to ph180, ph180 to ph270 and ph270 to
    the next ph0 over the last CYCLES reference cycles, and each phase's mean duty (%)."""
    t = wave["time"]
    level = vdd / 2
    start = ref_edges[-cycles - 1]
    names = ("ph0", "ph90", "ph180", "ph270")
    rises = [measure.crossings(t, wave[f"v({n})"], level, "rise") for n in names]
    rises = [r[r > start] for r in rises]
    if rises[0].size < cycles // 2:
        raise measure.MeasureError(f"only {rises[0].size} ph0 edges in the step run's last {cycles} cycles")
    worst = figures.phase_spacing(rises, period)
    duty = [100 * float(np.mean(measure.duty(t[t > start], wave[f"v({n})"][t > start], level))) for n in names]
    return worst * 1e12, duty


def step_run(fref_hz, duty, band, fit, v_lock, c):
    """The loop path on transistors, line included, from lock through a reference step, against
    the phase model built from the same corner's block runs: the transistors' and the model's
    errors at the pin from the step on, the settled errors of the last cycles, step_err_pct, and
    the phases' spacing and duty over the last cycles."""
    period = 1.0 / fref_hz
    vdd, folder = c["vdd"], Path(c["dir"])
    spice.run(decks.step(band, v_lock, period, duty, vdd, STEP_LEAD, STEP_CYCLES, STEP_S), "step", folder)
    wave = spice.read_wrdata(folder / "step.txt")
    t = wave["time"]
    ref_edges = measure.crossings(t, wave["v(ref)"], vdd / 2, "rise")
    if ref_edges.size < STEP_LEAD + STEP_CYCLES:
        raise measure.MeasureError(f"the step run shows {ref_edges.size} reference edges")
    fb_edges = measure.crossings(t, wave["v(tap8)"], vdd / 2, "rise")
    errors = measure.pair_edges(ref_edges, fb_edges, period)[STEP_LEAD:STEP_LEAD + STEP_CYCLES]
    settled = errors[-SETTLED_CYCLES:]
    if np.any(np.isnan(errors)):
        raise measure.MeasureError("tap 8 lost the reference in the step run")

    # the model from the block runs: pump charge, the vctrl node, and the line as the pfd sees it
    shares = (v_lock / vdd,)
    node_rows, ladder = blocks.measure_vctrl_node(vdd, folder, shares)
    node = blocks.NodeFit(node_rows)
    pump = blocks.PumpFit(blocks.measure_pump(vdd, ladder["preset"], folder, shares))
    seen = np.array(fit["rise_s"]) + np.array(fit["skew_s"])
    skew = float(np.interp(v_lock, fit["vctrl"], fit["skew_s"]))
    # the model starts four cycles before the step where the transistors were, lock or not
    before = measure.pair_edges(ref_edges, fb_edges, period)[STEP_LEAD - 4]
    predicted = figures.step_at_pin(
        lambda start: phase.phase_step(lambda v: float(np.interp(v, fit["vctrl"], seen)),
                                       lambda e: pump(e, v_lock), node(v_lock), period, v_lock, STEP_S,
                                       STEP_CYCLES, start_error_s=start),
        before, skew)
    spacing, duty = output_spacing(wave, vdd, period, ref_edges[:STEP_LEAD + STEP_CYCLES])
    return {"errors": errors, "settled": settled, "predicted": predicted,
            "step_err_pct": figures.step_error_pct(errors, predicted),
            "spacing_ps": spacing, "duty_pct": duty}


def rail_hold(fref_hz, duty):
    """The loop path on transistors, line included, at the band that the detector's count picks,
    from vpre with railc clocked as in the analog top: the rail flags that railc sets once the loop
    has settled, which in acquisition would step the band."""
    c = spice.corner()
    started = time.process_time()
    vdd, folder, period = c["vdd"], Path(c["dir"]), 1.0 / fref_hz
    print(f"rail hold: {c['name']}, {c['vdd']} V, {c['temp']} C, {fref_hz / 1e6:.0f} MHz, duty {duty:.2f}", flush=True)
    det = detector_word(fref_hz, duty, vdd, folder)
    band = phase.band_pick(det["count"], band_thresholds())
    v_start = decks.LADDER["pre"] * vdd
    print(f"detector count {det['count']}: band {band}; loop from vpre ({v_start:.4f} V), "
          f"{HOLD_SETTLE} cycles to settle, then {HOLD_CYCLES}", flush=True)
    spice.run(decks.step(band, v_start, period, duty, vdd, HOLD_SETTLE, HOLD_CYCLES, 0.0, rail_clocked=True,
                         run_name="hold"), "hold", folder)
    wave = spice.read_wrdata(folder / "hold.txt")
    t = wave["time"]
    level = vdd / 2
    ref_edges = measure.crossings(t, wave["v(ref)"], level, "rise")
    if ref_edges.size < HOLD_SETTLE + HOLD_CYCLES:
        raise measure.MeasureError(f"the hold run shows {ref_edges.size} reference edges")
    errors = measure.pair_edges(ref_edges, measure.crossings(t, wave["v(tap8)"], level, "rise"), period)
    clk8 = measure.crossings(t, wave["v(clk8)"], level, "rise")
    samples = clk8[clk8 > ref_edges[HOLD_SETTLE]]
    if samples.size < HOLD_CYCLES // 8 - 1:
        raise measure.MeasureError(f"only {samples.size} clk8 samples after the hold run settled")
    at = np.minimum(np.searchsorted(t, samples), t.size - 1)
    tail = errors[-SETTLED_CYCLES:]
    v_settled = float(np.mean(wave["v(vctrl)"][t > ref_edges[-SETTLED_CYCLES]]))
    print(f"  tap 8 minus reference over the last {SETTLED_CYCLES} cycles: mean {np.nanmean(tail) * 1e12:+.1f} ps, "
          f"{np.nanmin(tail) * 1e12:+.1f} to {np.nanmax(tail) * 1e12:+.1f} ps; vctrl {v_settled:.4f} V, "
          f"{1e3 * (v_settled - decks.LADDER['lo'] * vdd):+.1f} mV from railc's V_lo (ladder share)")
    print("  clk8 samples after settling, hi / lo: "
          + " ".join(f"{int(h > level)}/{int(l > level)}" for h, l in zip(wave["v(hi)"][at], wave["v(lo)"][at])))
    print(f"rail_flags = {figures.rail_flags(t, wave['v(hi)'], wave['v(lo)'], samples, level)}")
    print(f"cpu_min = {(time.process_time() - started + children_cpu_s()) / 60:.1f}")


def children_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["loop", "startup"])
    parser.add_argument("--duty", type=float, default=0.5)
    parser.add_argument("--cycles", type=int, default=190)
    parser.add_argument("--settling-only", action="store_true")
    parser.add_argument("--rail-hold", action="store_true")
    args = parser.parse_args()
    fref = os.environ.get("SIGNOFF_FREF_MHZ")
    if not fref:
        sys.exit("loop: SIGNOFF_FREF_MHZ is not set")
    try:
        if args.rail_hold:
            rail_hold(float(fref) * 1e6, args.duty)
        elif args.bench == "startup":
            run_loop(float(fref) * 1e6, args.duty, args.cycles)
        else:
            run_two(float(fref) * 1e6, args.duty, args.settling_only)
    except (spice.SpiceError, measure.MeasureError, phase.PhaseError) as err:
        sys.exit(f"loop: {err}")


if __name__ == "__main__":
    main()
