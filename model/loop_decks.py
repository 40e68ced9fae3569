"""Decks of the loop bench's runs."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import spice  # noqa: E402
from line import REF_DRIVER  # noqa: E402

STDCELLS = spice.PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
EDGE_S = 40e-12
TAPS = 64
# input width of a behavioural stage: its current turns on over the whole input edge, so a
# step of T/50 integrates it smoothly
BH_INPUT_WIDTH = 0.25
# steps a cycle wherever the behavioural line runs
STEPS_BEHAVIOURAL = 100
# steps a cycle of the ten-cycle runs on transistors
STEPS_TRANSISTOR = 100
# steps a cycle of the step run
STEPS_STEP = 50
# The detector's cells are 64 ps at fast, so its run steps no longer than half a cell: at 300 MHz a
# step of T/50 (67 ps) read 46 where the cells give 50.
DETECTOR_STEP_S = 33.3e-12

# controller vectors, most significant bit first (d_cosim order), as rtl/flaquad_ctrl_cosim.sv maps them
REGISTER_IN = ["we"] + [f"wdata{i}" for i in range(7, -1, -1)] + [f"addr{i}" for i in range(3, -1, -1)]
READ_OUT = [f"rdata{i}" for i in range(7, -1, -1)]
CTRL_IN = ([f"q{i}" for i in range(63, -1, -1)] + ["qsign", "harm", "late", "early", "lo", "hi", "rst_n", "clk8"]
           + REGISTER_IN + ["ref_ok"])
CTRL_OUT = ([f"t{p}_{b}" for p in range(3, -1, -1) for b in range(5, -1, -1)]
            + ["lost", "rail", "no_transition", "chop", "sel1", "sel0", "lock",
               "bias_en", "td_en", "preset", "run", "b2", "b1", "b0"]
            + READ_OUT + ["band_gap"] + [f"ot{b}" for b in range(5, -1, -1)] + ["cal"]
            + [f"load{p}" for p in range(3, -1, -1)])
STATUS_ONLY = {"lost", "rail", "no_transition", "lock", "band_gap"} | set(READ_OUT)

# what the analog top hangs on the taps and phases outside the loop path, as gate loads
TAP_LOADS = """* lockdet input dummies, combiner and receiver inputs are in dline; trim inputs on the phases
xtp0 t0 ph0 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 m=1
xtn0 t0 ph0 VSS VSS sg13_lv_nmos w=1.35u l=0.13u ng=1 m=1
xtp1 t1 ph90 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 m=1
xtn1 t1 ph90 VSS VSS sg13_lv_nmos w=1.35u l=0.13u ng=1 m=1
xtp2 t2 ph180 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 m=1
xtn2 t2 ph180 VSS VSS sg13_lv_nmos w=1.35u l=0.13u ng=1 m=1
xtp3 t3 ph270 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 m=1
xtn3 t3 ph270 VSS VSS sg13_lv_nmos w=1.35u l=0.13u ng=1 m=1"""


LOCKDET_TAP_INPUTS = "\n".join(
    f"xl{n}p l{n} {tap} VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1\n"
    f"xl{n}n l{n} {tap} VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1\n"
    f"xwl{n} l{n} VSS cparasitic C=2f" for n, tap in ((3, "tap3"), (5, "tap5"), (8, "tap8")))


def reference(period, duty, vdd, delay=0.2e-9, step_at=None, step_s=0.0, cycles=None, held=False):
    """The reference source and the pin's stated driver. With STEP_AT, every edge from that
    cycle on is STEP_S later (a PWL list of CYCLES cycles); with HELD, the source stays low."""
    high = duty * period - EDGE_S
    if held:
        source = "vsrc src 0 0"
    elif step_at is None:
        source = f"vsrc src 0 pulse(0 {vdd} {delay:.5g} {EDGE_S} {EDGE_S} {high:.5g} {period:.5g})"
    else:
        points = ["0 0"]
        for n in range(cycles):
            start = delay + n * period + (step_s if n >= step_at else 0.0)
            points += [f"{start:.6e} 0", f"{start + EDGE_S:.6e} {vdd}",
                       f"{start + EDGE_S + high:.6e} {vdd}", f"{start + 2 * EDGE_S + high:.6e} 0"]
        source = "vsrc src 0 pwl(" + " ".join(points) + ")"
    return "\n".join([
        "* reference through 50 ohm and a kit-size inverter; the pin is driven by a copy of the",
        "* stage's restoring inverter, as its condition of use says",
        source,
        "rsrc src srcr 50",
        REF_DRIVER,
    ])


def detector(period, duty, vdd, cycles):
    """ref_in, td and div8 alone, detector enabled, to read the detector's word and div8's delay."""
    q = " ".join(f"q{i}" for i in range(TAPS))
    loads = "\n".join(f"cq{i} q{i} 0 2f" for i in range(TAPS))
    saved = "v(ref) v(ref_i) v(clk8) " + " ".join(f"v(q{i})" for i in range(TAPS))
    t_stop = 0.2e-9 + cycles * period
    return f"""detector word and divider delay
{spice.includes(["td.sp"])}
.include {STDCELLS}

vdd VDD 0 {vdd}
vss VSS 0 0
{reference(period, duty, vdd)}

* the divider leaves reset after 1 ns
vrst rst_n 0 pwl(0 0 1n 0 1.05n {vdd})

xrefin VDD VSS ref ref_i ref_in
xtd VDD VSS ref_i VDD {q} td
xdiv VDD VSS ref_i rst_n clk8 div8
cclk8 clk8 0 5f
{loads}

.option klu
.control
set xtrtol=7
set wr_singlescale
set wr_vecnames
save {saved}
tran {min(period / 50, DETECTOR_STEP_S):.4g} {t_stop:.5g}
wrdata detector.txt {saved}
.endc
.end
"""


def stepped_vctrl(points, period, hold, t0=0.2e-9):
    """PWL points of vctrl held HOLD reference cycles at each of POINTS, and the run's end."""
    pwl = []
    for k, vc in enumerate(points):
        start = t0 + k * hold * period
        pwl += [f"{start:.5e} {vc:.4f}", f"{start + hold * period - 20e-12:.5e} {vc:.4f}"]
    return pwl, t0 + len(points) * hold * period


def line_fit(band, points, period, duty, vdd, hold):
    """The transistor line at one band, the pin driven as stated, vctrl stepped over POINTS,
    HOLD reference cycles at each."""
    bits = [(band >> i) & 1 for i in range(3)]
    pwl, t_stop = stepped_vctrl(points, period, hold)
    saved = "v(ref) v(tap3) v(tap5) v(tap8) v(refd) v(fb)"
    return f"""line at band {band}, vctrl stepped
{spice.includes(["dline.sp"])}

vdd VDD 0 {vdd}
vss VSS 0 0
vrun run 0 {vdd}
vctrl vctrl 0 pwl({" ".join(pwl)})
{chr(10).join(f"vb{i} b{i} 0 {vdd * bits[i]}" for i in range(3))}
{reference(period, duty, vdd)}

xdut VDD VSS ref run vctrl b0 b1 b2 en_pfd refd fb tap3 tap5 tap8 ph0 ph90 ph180 ph270 dline
xlock VDD VSS ref tap8 en_pfd tap3 tap5 early late harm lockdet
{TAP_LOADS}
xrip ri ref VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
xrin ri ref VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
xwri ri VSS cparasitic C=2f

.option klu
.control
set wr_singlescale
set wr_vecnames
save {saved}
tran {period / 50:.4g} {t_stop:.5g}
wrdata linefit.txt {saved}
.endc
.end
"""


def behavioural_line(fit, vdd):
    """Eight behavioural stages from ref (gated by run_line) to tap 8.

    Each stage ramps its node x from rail to rail once its input crosses half supply, at a slew
    rate that follows vctrl through the fitted table (rising and falling apart), so its delay is
    half the supply over that rate. A soft comparator whose width gives the tap its measured
    20-80 % edge reads x. The ramp is linear and the comparator smooth, so a step of T/50 times it.
    """
    half = vdd / 2
    rise = ", ".join(f"{v:.4f}, {half / d:.5e}" for v, d in zip(fit["vctrl"], fit["stage_rise_s"]))
    fall = ", ".join(f"{v:.4f}, {half / d:.5e}" for v, d in zip(fit["vctrl"], fit["stage_fall_s"]))
    width = ", ".join(f"{v:.4f}, {fit['edge_s'] * half / (1.386 * d):.5e}"
                      for v, d in zip(fit["vctrl"], fit["stage_rise_s"]))
    lines = [
        "* behavioural line fitted to the transistor line at this corner",
        ".subckt bh_stage in out vctrl",
        "cx x 0 1p",
        "rx x 0 1g",
        f"bx 0 x i = 1p * (pwl(v(vctrl), {rise}) * 0.5 * (1 + tanh((v(in) - {half}) / {BH_INPUT_WIDTH}))"
        f" * 0.5 * (1 + tanh(({vdd} - v(x)) / 5m))"
        f" - pwl(v(vctrl), {fall}) * 0.5 * (1 + tanh(({half} - v(in)) / {BH_INPUT_WIDTH})) * 0.5 * (1 + tanh(v(x) / 5m)))",
        f"bo out 0 v = {vdd} * 0.5 * (1 + tanh((v(x) - {half}) / pwl(v(vctrl), {width})))",
        ".ends",
        f"bg tap0 0 v = v(ref) * (v(run_line) > {half} ? 1 : 0)",
    ]
    for k in range(1, 9):
        lines.append(f"xbh{k} tap{k - 1} tap{k} vctrl bh_stage")
    return "\n".join(lines)


def line_check(fit, points, period, duty, vdd, hold):
    """The behavioural line with the pfd's receivers and the settling run's pin load, stepped as
    in line_fit, to compare its delays."""
    band = fit["band"]
    pwl, t_stop = stepped_vctrl(points, period, hold)
    saved = "v(ref) v(tap1) v(tap3) v(tap5) v(tap8) v(refd) v(fb)"
    return f"""behavioural line check
{spice.includes()}

vdd VDD 0 {vdd}
vss VSS 0 0
vrl run_line 0 {vdd}
vctrl vctrl 0 pwl({" ".join(pwl)})
{chr(10).join(f"vb{i} b{i}_o 0 {vdd * ((band >> i) & 1)}" for i in range(3))}
{reference(period, duty, vdd)}
xctl VDD VSS vctrl vn vp dl_ctrl
{BIAS_LOADS}
{PIN_LOAD}
xrefd VDD VSS ref refd ref_pfd
xfb VDD VSS tap8 fb ref_pfd
{behavioural_line(fit, vdd)}

.control
set wr_singlescale
set wr_vecnames
save {saved}
tran {period / STEPS_BEHAVIOURAL:.4g} {t_stop:.5g}
wrdata linecheck.txt {saved}
.endc
.end
"""


def divider(div, vdd):
    """div8 as XSPICE flops on ref_i falling, with its measured delay to clk8."""
    return f"""* behavioural div8: a ripple counter on ref_i falling, with the transistor divider's delay
aref [ref_i rst_n] [dref drst] bridge_in
ainv dref drefb inv_m
.model inv_m d_inverter(rise_delay=1p fall_delay=1p)
adiv1 d1b drefb null drstb d1 d1b ff_m
adiv2 d2b d1b null drstb d2 d2b ff_m
adiv3 d3b d2b null drstb d3 d3b ff_late
arst drst drstb inv_m
.model ff_m d_dff(clk_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model ff_late d_dff(clk_delay=1p reset_delay=1p rise_delay={div['rise_s']:.4g} fall_delay={div['fall_s']:.4g})
aclk [d3] [clk8] bridge_clk
.model bridge_clk dac_bridge(out_low=0 out_high={vdd} t_rise={div['edge_s']:.4g} t_fall={div['edge_s']:.4g})
cclk8 clk8 0 5f"""


def controller(vdd, word, ctrl_delay_s, used=None):
    """The co-simulated controller behind routed-logic delay and kit buffers. With WORD, the
    detector's outputs are held at that word (the detector itself is not in the deck). With USED,
    only those outputs get a buffer; the rest end in a wire load."""
    half = vdd / 2
    driven = [n for n in CTRL_OUT if n not in STATUS_ONLY and (used is None or n in used)]
    buffers = "\n".join(f"xb_{name} {name}_o {name}_a VDD VSS sg13g2_buf_2" for name in driven)
    status = "\n".join(f"c_{name} {name}_a 0 5f" for name in CTRL_OUT if name not in driven)
    lines = []
    if word is not None:
        lines.append("* detector outputs held at the transistor detector's word at this corner and frequency")
        lines += [f"vq{i} q{i} 0 {vdd if bit else 0}" for i, bit in enumerate(word)]
    lines += [
        "vqsign qsign 0 0",
        "* The run starts at the band choice, long after clk8 began, so ref_ok is held high.",
        f"vref_ok ref_ok 0 {vdd}",
        register_idle(),
        f"aadc [{' '.join(CTRL_IN)}] [{' '.join('d_' + n for n in CTRL_IN)}] bridge_in",
        f".model bridge_in adc_bridge(in_low={half} in_high={half} rise_delay=1p fall_delay=1p)",
        f"actrl [{' '.join('d_' + n for n in CTRL_IN)}] [{' '.join('d_' + n for n in CTRL_OUT)}] ctrl_model",
        f'.model ctrl_model d_cosim simulation="ivlng" sim_args=["ctrl.vvp"] delay={ctrl_delay_s}',
        f"adac [{' '.join('d_' + n for n in CTRL_OUT)}] [{' '.join(n + '_a' for n in CTRL_OUT)}] bridge_out",
        f".model bridge_out dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)",
        buffers,
        status,
    ]
    return "\n".join(lines)


def register_idle():
    """The register port with no access: address, data and write enable held low."""
    return "\n".join(["* register port idle"] + [f"v{name} {name} 0 0" for name in REGISTER_IN])


# railc's ladder (87.9, 19.46, 19.46 and 104.2 um of rppd from VDD down) as shares of VDD
LADDER = {"hi": 143.12 / 231.02, "pre": 123.66 / 231.02, "lo": 104.2 / 231.02}

# starving gates of the eight stages that the behavioural line stands for, on dl_ctrl's outputs
BIAS_LOADS = """xwvn vn VSS cparasitic C=330f
xwvp vp VSS cparasitic C=600f"""


PIN_LOAD = """* the pin's load: stage 1 as transistors (its output loaded like a tap), the pin dummy and wire
xband VDD VSS b0_o b1_o b2_o t1 t2 t3 t4 t5 t6 t7 dl_band
xs1 VDD VSS ref run_line s1 vn vp t1 t2 t3 t4 t5 t6 t7 dl_stage
xws1 s1 VSS cparasitic C=30f
xrp ra ref VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
xrn ra ref VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
xwra ra VSS cparasitic C=2f
xwr ref VSS cparasitic C=15f"""


def settling(fit, det, period, duty, vdd, cycles, t_enable, ctrl_delay_s=1e-9, start=None):
    """Loop path on transistors around the behavioural line and divider, from the band choice:
    the controller (bench/cosim/ctrl_at_band.sv) takes its band on the enable edge.

    Without START this is the preset run: the enable never rises, the step is T/10, and the run
    writes every node's last value. START holds those values, from which the settling run begins.
    """
    preset_run = start is None
    t_stop = t_enable + cycles * period
    saved = ["v(ref)", "v(tap3)", "v(tap8)", "v(refd)", "v(fb)", "v(vctrl)", "v(rst_n)", "v(run_o)", "v(preset_o)",
             "v(b0_o)", "v(b1_o)", "v(b2_o)", "v(lock_a)", "v(hi)", "v(lo)", "v(harm)", "v(clk8)", "i(vdd)"]
    return f"""settling run, {1e-6 / period:.0f} MHz, duty {duty:.2f}
{spice.includes(["railc.sp"])}
.include {STDCELLS}

* The whole loop path has no operating point that ngspice finds. A preset run starts it from zero
* with the supply up and the rail ladder and vctrl at their divider values, and lets bias and the
* preset settle with the reference held low; the settling run starts from where that one ended.
vdd VDD 0 {vdd}
vss VSS 0 0
{reference(period, duty, vdd, delay=2e-9, held=preset_run)}

* converter enable, on which the controller takes its band
ven rst_src 0 {"0" if preset_run else f"pwl(0 0 {t_enable} 0 {t_enable + 100e-12} {vdd})"}
ren rst_src rst_n 1k
cen rst_n 0 5f

* transistor blocks of the loop path
xbias VDD VSS bias_en_o ibcp ibamp bias
xcamp ibamp VSS cparasitic C=2f
xrefin VDD VSS ref ref_i ref_in
xstart VDD VSS ref run_o run_line en_pfd start
xctl VDD VSS vctrl vn vp dl_ctrl
{BIAS_LOADS}
xrefd VDD VSS ref refd ref_pfd
xfb VDD VSS tap8 fb ref_pfd
xpfd VDD VSS refd fb en_pfd up upb dn dnb pfd
xcp VDD VSS up upb dn dnb ibcp preset_o vpre vctrl cp
xclkb clk8b clk8 VDD VSS sg13g2_inv_1
xrail VDD VSS vctrl clk8b hi lo vpre railc
xlock VDD VSS ref tap8 en_pfd tap3 tap5 early late harm lockdet

{PIN_LOAD}

{behavioural_line(fit, vdd)}

{divider(det["div"], vdd)}

* controller
{controller(vdd, det["word"], ctrl_delay_s, used={"bias_en", "run", "preset", "b0", "b1", "b2"})}

{initial_conditions(vdd, start)}
.option klu
.control
set xtrtol=7
set wr_singlescale
set wr_vecnames
{preset_control(period, t_stop) if preset_run else settling_control(period, t_stop, saved)}
.endc
.end
"""


def core_ports(q_names, suffix="_o"):
    """flaquad_core's ports, controls taken from the buffered nodes NAME + SUFFIX."""
    controls = (["bias_en", "b0", "b1", "b2", "run", "preset", "td_en"]
                + [f"t{p}_{b}" for p in range(4) for b in range(6)] + [f"load{p}" for p in range(4)]
                + ["sel0", "sel1", "chop", "cal"] + [f"ot{b}" for b in range(6)])
    return " ".join(
        ["VDD", "VSS", "ref", "rst_n"]
        + [name + suffix for name in controls]
        + q_names
        + ["clk8", "ref_ok", "hi", "lo", "early", "late", "harm", "qsign", "out0", "out90", "out180", "out270",
           "vctrl", "tap3", "tap8", "refd"])


def static_controls(band, vdd, t_run, t_td_on):
    """The controller's outputs as it holds them in lock (trims and the offset trim at mid-scale,
    loads high, cal low), through kit buffers; run rises at T_RUN, as on a clk8 edge, and td_en
    rises at T_TD_ON."""
    held = {"bias_en": 1, "preset": 0, "sel0": 0, "sel1": 0, "chop": 0, "cal": 0,
            "b0": band & 1, "b1": (band >> 1) & 1, "b2": (band >> 2) & 1}
    held.update({f"t{p}_{b}": int(b == 5) for p in range(4) for b in range(6)})
    held.update({f"load{p}": 1 for p in range(4)})
    held.update({f"ot{b}": int(b == 5) for b in range(6)})
    lines = [f"v{name} {name}_a 0 {vdd * level}" for name, level in held.items()]
    lines.append(f"vrun run_a 0 pwl(0 0 {t_run:.5g} 0 {t_run + 50e-12:.5g} {vdd})")
    lines.append(f"vtd_en td_en_a 0 pwl(0 0 {t_td_on:.5g} 0 {t_td_on + 50e-12:.5g} {vdd})")
    lines += [f"xb_{name} {name}_o {name}_a VDD VSS sg13g2_buf_2" for name in list(held) + ["run", "td_en"]]
    return "\n".join(lines)


def trim_start(vdd, code=32):
    """.ic lines that hold each trim's load synchroniser high and its code register at CODE while
    the operating point is found."""
    values = {}
    for phase in (0, 90, 180, 270):
        cell = f"xcore.xtrim{phase}"
        held = {"s1_m": 1, "s1_mb": 0, "s1_mf": 1, "s1_s": 0, "s1_sf": 0, "load1": 1,
                "s2_l": 1, "s2_lb": 0, "load2": 1}
        for bit in range(6):
            level = (code >> bit) & 1
            held.update({f"l{bit}": level, f"xb{bit}": 1 - level, f"x{bit}": level})
        values.update({f"{cell}.{node}": level * vdd for node, level in held.items()})
    items = [f"v({node})={value:g}" for node, value in values.items()]
    return "\n".join(".ic " + " ".join(items[k:k + 6]) for k in range(0, len(items), 6))


def transistor(name, band, td_from, v_start, period, duty, vdd, cycles, count_top):
    """Every block on transistors, started in lock: vctrl at V_START, run rising before the first
    reference edge, the detector off until cycle TD_FROM, and the encoder co-simulated on its
    word (COUNT_TOP)."""
    q = [f"q{i}" for i in range(TAPS)]
    t_stop = 0.2e-9 + cycles * period
    saved = ["v(ref)", "v(tap8)", "v(vctrl)", "v(refd)", "v(clk8)", "i(vdd)"]
    encoder = ""
    if count_top:
        half = vdd / 2
        code = [f"code{i}" for i in range(6, -1, -1)]
        encoder = "\n".join([
            "* encoder co-simulated on the detector's word",
            f"aq [{' '.join(reversed(q))}] [{' '.join('d_' + n for n in reversed(q))}] bridge_in",
            f".model bridge_in adc_bridge(in_low={half} in_high={half} rise_delay=1p fall_delay=1p)",
            f"aenc [{' '.join('d_' + n for n in reversed(q))}] [{' '.join('d_' + n for n in code)}] enc_model",
            f'.model enc_model d_cosim simulation="ivlng" sim_args=["{count_top}"]',
            f"acode [{' '.join('d_' + n for n in code)}] [{' '.join(code)}] bridge_out",
            f".model bridge_out dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)",
        ] + [f"c{n} {n} 0 1f" for n in code])
        saved += [f"v({n})" for n in code]
    return f"""transistor run, band {band}, detector on from cycle {td_from}
{spice.includes(["dline.sp", "td.sp", "railc.sp", "qed.sp", "flaquad_core.sp"])}
.include {STDCELLS}

vdd VDD 0 {vdd}
vss VSS 0 0
{reference(period, duty, vdd, delay=0.2e-9)}
vrst rst_n 0 {vdd}

* controller outputs held as in lock
{static_controls(band, vdd, t_run=0.2e-9 + 0.6 * period, t_td_on=0.2e-9 + (td_from - 0.4) * period)}

xcore {core_ports(q)} flaquad_core
{chr(10).join(f"xload{p} out{p} VSS cap_cmim w=10u l=10u" for p in (0, 90, 180, 270))}
{chr(10).join(f"cq{i} q{i} 0 2f" for i in range(TAPS))}
{encoder}

* The trims' load synchronisers and code registers are latches that the idle phases leave closed
* at the operating point, so they are held at the held load and code while it is found. Left free,
* they settled with load low and code 0, and a .nodeset is lost in the gmin stepping that this
* operating point needs.
{trim_start(vdd)}

{from_operating_point(v_start, period / STEPS_TRANSISTOR, t_stop, saved, name)}
"""


def from_operating_point(v_start, step, t_stop, saved, name):
    """Control of a transistor run that starts from the operating point with vctrl held at V_START."""
    return f"""* vctrl where the run starts; the rest from the operating point, run low
.ic v(vctrl)={v_start:.5f}
.option klu
.control
set xtrtol=7
set wr_singlescale
set wr_vecnames
save {" ".join(saved)}
tran {step:.4g} {t_stop:.5g}
rusage time
wrdata {name}.txt {" ".join(saved)}
.endc
.end"""


def initial_conditions(vdd, start):
    """.ic lines: the ladder and vctrl at their divider values, or every node of START."""
    if start is None:
        # the kit's cmim holds its charge on an inner node behind 55 mOhm, so both are set
        values = {"xrail.vhi": LADDER["hi"], "xrail.xchi.1": LADDER["hi"], "xrail.vlo": LADDER["lo"],
                  "xrail.xclo.1": LADDER["lo"], "vpre": LADDER["pre"], "vctrl": LADDER["pre"],
                  "xcp.xcf.1": LADDER["pre"]}

        # Start railc's hold caps at their inputs, where clk8 keeps them through the preset. The
        # preset run holds the reference, so clk8 never tracks them there, and 0.2 pF caps left
        # at 0 V pulled vctrl 135 mV low at the settling run's first clk8 edge.
        for comparator, plus, minus in (("xhi", "pre", "hi"), ("xlo", "lo", "pre")):
            for node, tap in (("hp", plus), ("xchp.1", plus), ("hn", minus), ("xchn.1", minus)):
                values[f"xrail.{comparator}.{node}"] = LADDER[tap]
        values = {node: share * vdd for node, share in values.items()}
    else:
        values = start
    items = [f"v({node})={value:.6g}" for node, value in values.items()]
    lines = [".ic " + " ".join(items[:6])]
    lines += ["+ " + " ".join(items[k:k + 6]) for k in range(6, len(items), 6)]
    return "\n".join(lines)


def preset_control(period, t_stop):
    return f"""save all
tran {period / 10:.4g} {t_stop:.5g} {t_stop - period:.5g} uic
rusage time
wrdata preset.txt all"""


def settling_control(period, t_stop, saved):
    return f"""save {" ".join(saved)}
tran {period / STEPS_BEHAVIOURAL:.4g} {t_stop:.5g} uic
rusage time
wrdata settling.txt {" ".join(saved)}"""


def step(band, v_start, period, duty, vdd, lead, cycles, step_s, rail_clocked=False, run_name="step"):
    """The loop path on transistors, line included, started near lock at V_START with static
    controls; the reference moves STEP_S later from cycle LEAD on. With RAIL_CLOCKED, railc
    decides on every clk8 falling edge, as in the analog top. RUN_NAME names the run's wave file."""
    total = lead + cycles + 1
    t_stop = 0.2e-9 + total * period
    saved = ["v(ref)", "v(tap8)", "v(vctrl)", "v(refd)", "v(fb)", "v(ph0)", "v(ph90)", "v(ph180)", "v(ph270)"]
    if rail_clocked:
        saved += ["v(clk8)", "v(hi)", "v(lo)"]
        rail = """* railc decided on clk8 falling, as in the analog top
xclkb clk8b clk8 VDD VSS sg13g2_inv_1
xrail VDD VSS vctrl clk8b hi lo vpre railc"""
    else:
        rail = """* railc's clock held high, so its track-and-hold stays in hold and never kicks vctrl; the phase
* model holds no railc
xrail VDD VSS vctrl VDD hi lo vpre railc"""
    held = {"bias_en": 1, "preset": 0, "b0": band & 1, "b1": (band >> 1) & 1, "b2": (band >> 2) & 1}
    controls = [f"v{name} {name}_a 0 {vdd * level}" for name, level in held.items()]
    controls.append(f"vrun run_a 0 pwl(0 0 {0.2e-9 + 0.6 * period:.5g} 0 {0.2e-9 + 0.6 * period + 50e-12:.5g} {vdd})")
    controls += [f"xb_{name} {name}_o {name}_a VDD VSS sg13g2_buf_2" for name in list(held) + ["run"]]
    return f"""{run_name} run, band {band}, {step_s * 1e12:.0f} ps reference step
{spice.includes(["dline.sp", "railc.sp"])}
.include {STDCELLS}

vdd VDD 0 {vdd}
vss VSS 0 0
{reference(period, duty, vdd, step_at=lead, step_s=step_s, cycles=total)}
vrst rst_n 0 {vdd}

* controller outputs held as in lock
{chr(10).join(controls)}

* loop path on transistors
xbias VDD VSS bias_en_o ibcp ibamp bias
xcamp ibamp VSS cparasitic C=2f
xrefin VDD VSS ref ref_i ref_in
xline VDD VSS ref run_o vctrl b0_o b1_o b2_o en_pfd refd fb tap3 tap5 tap8 ph0 ph90 ph180 ph270 dline
xpfd VDD VSS refd fb en_pfd up upb dn dnb pfd
xcp VDD VSS up upb dn dnb ibcp preset_o vpre vctrl cp

{rail}
* lockdet's inputs alone, as the held controller reads none of its flags: two on the pin, one on
* tap 8 through its receiver copy, one each on taps 3 and 5
xlrp lr ref VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xlrn lr ref VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xlcp lc ref VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xlcn lc ref VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
{LOCKDET_TAP_INPUTS}
{TAP_LOADS}
xdiv VDD VSS ref_i rst_n clk8 div8
cclk8 clk8 0 5f

{from_operating_point(v_start, period / STEPS_STEP, t_stop, saved, run_name)}
"""
