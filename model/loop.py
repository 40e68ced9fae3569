#!/usr/bin/env python3
"""flaquad loop bench: the whole transistor deck with the controller co-simulated."""

import argparse
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice  # noqa: E402

ROOT = spice.ROOT
STDCELLS = spice.PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
PARENTS = ["dline.sp", "td.sp", "railc.sp", "qed.sp", "flaquad_core.sp"]
# the wrapper comes first so that its timescale covers the rest
RTL = ["flaquad_ctrl_cosim.sv", "flaquad_ctrl.sv", "flaquad_sync.sv", "flaquad_vote.sv",
       "flaquad_band.sv", "flaquad_seq.sv", "flaquad_encoder.sv"]

LOCK_WINDOW_S = 40e-12
T_RAMP_S = 2e-9
T_ENABLE_S = 5e-9

# controller vectors, most significant bit first (d_cosim order), as rtl/flaquad_ctrl_cosim.sv maps them
CTRL_IN = [f"q{i}" for i in range(63, -1, -1)] + ["qsign", "harm", "late", "early", "lo", "hi", "rst_n", "clk8"]
CTRL_OUT = ([f"t{p}_{b}" for p in range(3, -1, -1) for b in range(5, -1, -1)]
            + ["lost", "rail", "no_transition", "chop", "sel1", "sel0", "lock",
               "bias_en", "td_en", "preset", "run", "b2", "b1", "b0"])
STATUS_ONLY = {"lost", "rail", "no_transition", "lock"}
SAVED = ["v(ref)", "v(tap3)", "v(tap8)", "v(vctrl)", "v(out0)", "v(out90)", "v(out180)", "v(out270)",
         "v(rst_n)", "v(td_en_a)", "v(run_a)", "v(preset_a)", "v(b0_a)", "v(b1_a)", "v(b2_a)",
         "v(lock_o)", "v(no_transition_o)", "v(hi)", "v(lo)", "v(harm)", "v(clk8)", "v(bias_en_a)",
         "v(xcore.vpre)", "i(VDD)"]


def build_ctrl(folder):
    """Compile the controller and its co-simulation wrapper for Icarus."""
    sources = [str(ROOT / "rtl" / name) for name in RTL]
    missing = [s for s in sources if not Path(s).exists()]
    if missing:
        raise spice.SpiceError(f"controller sources missing: {', '.join(missing)}")
    out = Path(folder) / "ctrl.vvp"
    proc = subprocess.run(["iverilog", "-g2012", "-s", "flaquad_ctrl_cosim", "-o", str(out)] + sources,
                          capture_output=True, text=True)
    if proc.returncode != 0:
        raise spice.SpiceError(f"iverilog failed:\n{proc.stdout}{proc.stderr}")
    return out


def loop_deck(fref_hz, duty, cycles, vdd, ctrl_delay_s):
    period = 1.0 / fref_hz
    t_stop = T_ENABLE_S + cycles * period
    edge = 40e-12
    high = duty * period - edge
    core_ports = " ".join(
        ["VDD", "0", "ref", "rst_n", "bias_en_a", "b0_a", "b1_a", "b2_a", "run_a", "preset_a", "td_en_a"]
        + [f"t{p}_{b}_a" for p in range(4) for b in range(6)]
        + ["VDD"] * 4
        + ["sel0_a", "sel1_a", "chop_a"]
        + [f"q{i}" for i in range(64)]
        + ["clk8", "hi", "lo", "early", "late", "harm", "qsign", "out0", "out90", "out180", "out270",
           "vctrl", "tap3", "tap8", "refd"])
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

* controller, co-simulated, with the delay of routed logic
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
    spacing = []
    for r0 in rises[0][:-1]:
        seq = [r0] + [r[r > r0][0] for r in rises[1:]] + [rises[0][rises[0] > r0][0]]
        spacing.append(np.diff(seq) - period / 4)
    duty = [measure.duty(t[t > start], wave[f"v(out{p})"][t > start], level) for p in (0, 90, 180, 270)]
    fig = {
        "lock_cycles": None,
        "spe_ps": None,
        "no_lock": None,
        "offset_ps": None if offset is None else offset * 1e12,
        "power_mw": power * 1e3,
        "spacing_ps": np.max(np.abs(spacing), axis=0) * 1e12,
        "duty_pct": [100 * float(np.mean(d)) for d in duty],
    }

    # the lag of tap 3 tells the fundamental from a line that holds two periods
    lag = harmonic_share(t, wave["v(ref)"], wave["v(tap3)"], period, level)[-16:]
    locked = measure.lock_cycle(errors, LOCK_WINDOW_S)
    if np.any(lag > 0.56):
        fig["no_lock"] = f"harmonic lock: tap 3 lags the reference by {np.max(lag):.2f} of a period"
    elif locked is None:
        fig["no_lock"] = f"no lock: errors of the last cycles {np.round(errors[-5:] * 1e12, 1)} ps"
    elif errors.size - locked < 32:
        fig["no_lock"] = f"lock at cycle {locked} leaves fewer than 32 locked cycles to judge"
    else:
        fig["lock_cycles"] = locked
        fig["spe_ps"] = measure.static_phase_error(errors, locked) * 1e12
    return fig


def run_loop(fref_hz, duty, cycles):
    c = spice.corner()
    build_ctrl(c["dir"])
    print(f"loop: {c['name']}, {fref_hz / 1e6:.0f} MHz, duty {duty:.2f}, {cycles} reference cycles", flush=True)
    started = time.process_time()
    spice.run(loop_deck(fref_hz, duty, cycles, c["vdd"], ctrl_delay_s=1e-9), "loop")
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


def children_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["loop"])
    parser.add_argument("--duty", type=float, default=0.5)
    parser.add_argument("--cycles", type=int, default=190)
    args = parser.parse_args()
    fref = os.environ.get("SIGNOFF_FREF_MHZ")
    if not fref:
        sys.exit("loop: SIGNOFF_FREF_MHZ is not set")
    try:
        run_loop(float(fref) * 1e6, args.duty, args.cycles)
    except (spice.SpiceError, measure.MeasureError) as err:
        sys.exit(f"loop: {err}")


if __name__ == "__main__":
    main()
