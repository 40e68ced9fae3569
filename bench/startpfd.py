#!/usr/bin/env python3
"""Start retiming and the pfd's first compared pair at 600 MHz."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import measure  # noqa: E402
import spice  # noqa: E402

PERIOD_NS = 1 / 0.6
DUTIES = (0.4, 0.6)
# run delays over one period, since a delay of T repeats a delay of 0 one cycle later
DELAY_SHARES = (0.0, 0.2, 0.4, 0.6, 0.8)
EDGE_PS = 40
# run follows the first ref fall, since the ref edges before it already clear the start flops
FALL_INDEX = 1
LINE_STAGES = 14
NAMES = ("ref", "refd", "gate", "fb", "up", "dn", "en_pfd", "run_line", "run")
DLINE = Path(__file__).resolve().parent.parent / "spice" / "dline.sp"


def first_pair(ref, refd, gate, fb, up, dn, en, period):
    """Check the pfd's first compared pair: fb n against refd n+1.

    All arguments are arrays of rising-edge times except EN (the time en_pfd rises) and
    PERIOD. Edge n is the reference edge that entered the line first (the first rise of
    GATE). Returns (ok, n, details); raises when an edge is missing. A wrong pair that shows
    before edge n+1 exists gives details with a reason only."""
    ref, refd, gate, fb, up, dn = (np.asarray(x, dtype=float) for x in (ref, refd, gate, fb, up, dn))
    if gate.size == 0:
        raise ValueError("no reference edge entered the line")
    up_first = up[up > en]
    dn_first = dn[dn > en]
    before = np.nonzero(ref <= gate[0])[0]
    if before.size == 0:
        return False, None, {"reason": "the line took an edge before the first reference edge"}
    n = int(before[-1])
    if n + 1 >= ref.size:
        # The run stops once both pump pulses have started, so if they have, they started
        # before reference edge n+1 could reach the pfd.
        if up_first.size and dn_first.size:
            return False, n, {"reason": f"both pump pulses started before reference edge {n + 1}"}
        raise ValueError("line entry is not bracketed by reference edges")
    fb_n = fb[fb > gate[0]]
    refd_next = refd[refd >= ref[n + 1] - period / 4]
    if fb_n.size == 0 or refd_next.size == 0 or up_first.size == 0 or dn_first.size == 0:
        raise ValueError("an edge of the first pair is missing")
    lag_up = up_first[0] - refd_next[0]
    lag_dn = dn_first[0] - fb_n[0]
    ok = 0 <= lag_up <= period / 4 and 0 <= lag_dn <= period / 4
    return ok, n, {"fb_n": fb_n[0], "refd_next": refd_next[0], "lag_up": lag_up, "lag_dn": lag_dn}


def sources(vdd, duty, delta_ns):
    high = duty * PERIOD_NS
    e = EDGE_PS * 1e-3
    run_at = 0.5 + high + e + (FALL_INDEX - 1) * PERIOD_NS + delta_ns
    return run_at, [
        f"vdd vdd 0 {vdd}",
        f"vref r0 0 pulse(0 {vdd} 0.5n {EDGE_PS}p {EDGE_PS}p {high - e:.5f}n {PERIOD_NS:.5f}n)",
        "rref r0 ref 50",
        f"vrun u0 0 pwl(0 0 {run_at:.5f}n 0 {run_at + e:.5f}n {vdd})",
        "rrun u0 run 50",
    ]


def control(probes, run_at, vdd, first=True):
    # long enough for fb n and refd n+1 with a line of up to two periods
    stop = run_at + 3 * PERIOD_NS + 1.0
    half = f"{vdd / 2:.4g}"

    # End the run once en_pfd has risen and both pump pulses have started. The op can leave
    # en_pfd high, so wait for it to fall first.
    halts = [f"v(en_pfd) < {half}", f"v(en_pfd) > {half}", f"v(dn) > {half}", f"v(up) > {half}"]
    steps = []
    for k, condition in enumerate(halts):
        steps += [f"stop when {condition}", "run" if k == 0 else "resume", "delete all"]

    # The plain op fails on these decks and falls back to gmin stepping, so the first case skips
    # it. The later ones start from the first one's operating point, which every case shares.
    return [
        f".tran {PERIOD_NS / 200 * 1e3:.2f}p {stop:.3f}n",
        ".options method=trap noopiter" if first else ".options method=trap",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
    ] + steps + [
        "wrdata startpfd.dat " + " ".join(f"v({p})" for p in probes),
        ".endc",
        ".end",
    ]


def deck_dline(vdd, duty, delta_ns, first=True):
    """dline (start, stages, ref_pfd) with pfd, pump and bias; band 0, vctrl preset to vpre."""
    run_at, lines = sources(vdd, duty, delta_ns)
    release = run_at - 1.0
    lines = ["start and pfd first pair through dline", spice.includes(["dline.sp"])] + lines + [
        f"vpr pr0 0 pwl(0 {vdd} {release:.4f}n {vdd} {release + 0.05:.4f}n 0)",
        "rpr pr0 preset 50",
        f"vpre vpre 0 {0.535 * vdd:.4f}",
        "xdl vdd 0 ref run vctrl 0 0 0 en_pfd refd fb tap3 tap5 tap8 ph0 ph90 ph180 ph270 dline",
        "xpfd vdd 0 refd fb en_pfd up upb dn dnb pfd",
        "xbias vdd 0 vdd ibcp ibamp bias",
        "xdummy ibamp ibamp vdd vdd sg13_lv_pmos w=8u l=1u ng=1 m=1",
        "xcp vdd 0 up upb dn dnb ibcp preset vpre vctrl cp",
        "cph0 ph0 0 5f", "cph90 ph90 0 5f", "cph180 ph180 0 5f", "cph270 ph270 0 5f",
        "ct3 tap3 0 3f", "ct5 tap5 0 3f",
    ]
    probes = ["ref", "refd", "xdl.tap1", "fb", "up", "dn", "en_pfd", "xdl.run_line", "run"]
    return "\n".join(lines + control(probes, run_at, vdd, first)) + "\n"


def deck_inverters(vdd, duty, delta_ns, first=True):
    """Stand-in line of kit inverters, used while dline is absent."""
    run_at, lines = sources(vdd, duty, delta_ns)
    lines = ["start and pfd first pair", spice.includes()] + lines + [
        "xstart vdd 0 ref run run_line en_pfd start",
        ".subckt nand2 a b y vdd",
        "xn1 y a m 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1",
        "xn2 m b 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1",
        "xp1 y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1",
        "xp2 y b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1",
        "xc y 0 cparasitic C=2f",
        ".ends",
        ".subckt inv a y vdd",
        "xn y a 0 0 sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1",
        "xp y a vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 m=1",
        "xc y 0 cparasitic C=12f",
        ".ends",
        "xg1 ref run_line g0 vdd nand2",
        "xg2 g0 gate vdd inv",
    ]
    prev = "gate"
    for k in range(LINE_STAGES):
        lines.append(f"xl{k} {prev} l{k} vdd inv")
        prev = f"l{k}"
    lines += [
        "xd1 ref rd1 vdd inv", "xd2 rd1 refd vdd inv",
        f"xd3 {prev} fd1 vdd inv", "xd4 fd1 fb vdd inv",
        "xpfd vdd 0 refd fb en_pfd up upb dn dnb pfd",
        "cup up 0 8f", "cupb upb 0 8f", "cdn dn 0 8f", "cdnb dnb 0 8f",
    ]
    probes = ["ref", "refd", "gate", "fb", "up", "dn", "en_pfd", "run_line", "run"]
    return "\n".join(lines + control(probes, run_at, vdd, first)) + "\n"


def main():
    c = spice.corner()
    vdd = c["vdd"]
    level = vdd / 2
    errors = 0
    if DLINE.exists():
        deck = deck_dline
        probes = ["ref", "refd", "xdl.tap1", "fb", "up", "dn", "en_pfd", "xdl.run_line", "run"]
        print(f"startpfd: corner {c['name']}, line: dline, band 0, vctrl preset to the window middle", flush=True)
    else:
        deck = deck_inverters
        probes = list(NAMES)
        print(f"startpfd: corner {c['name']}, line: {LINE_STAGES} kit inverters", flush=True)
    setup_ff1, setup_ff2, en_after, en_before = [], [], [], []
    start = {}
    for duty in DUTIES:
        for share in DELAY_SHARES:
            delta = share * PERIOD_NS
            spice.run(deck(vdd, duty, delta, first=not start), "startpfd", start=start)
            w = spice.read_wrdata(Path(c["dir"]) / "startpfd.dat")
            t = w["time"]
            edges = {name: measure.crossings(t, w[f"v({probe})"], level, "rise")
                     for name, probe in zip(NAMES, probes)}
            if edges["en_pfd"].size == 0 or edges["run_line"].size == 0 or edges["run"].size == 0:
                raise ValueError(f"duty {duty}, delay {delta:.3f} ns: start never rose")
            en = edges["en_pfd"][-1]
            ok, n, info = first_pair(edges["ref"], edges["refd"], edges["gate"], edges["fb"],
                                     edges["up"], edges["dn"], en, PERIOD_NS * 1e-9)
            errors += 0 if ok else 1
            if "reason" in info:
                print(f"duty {duty:.0%}, run {delta:.3f} ns after ref fall: WRONG PAIR, {info['reason']}",
                      flush=True)
                continue

            # margins of the chain
            ref_fall = measure.crossings(t, w["v(ref)"], level, "fall")
            run_line = edges["run_line"][-1]
            captured = ref_fall[ref_fall < run_line][-1]
            setup_ff1.append(captured - edges["run"][-1])
            setup_ff2.append(edges["ref"][n] - run_line)
            refd_n = edges["refd"][edges["refd"] >= edges["ref"][n]][0]
            en_after.append(en - refd_n)
            en_before.append(min(info["fb_n"], info["refd_next"]) - en)
            print(f"duty {duty:.0%}, run {delta:.3f} ns after ref fall: ref edge {n} entered, "
                  f"up lag {info['lag_up'] * 1e12:.0f} ps, down lag {info['lag_dn'] * 1e12:.0f} ps, "
                  f"{'right pair' if ok else 'WRONG PAIR'}", flush=True)

    if setup_ff1:
        print(f"least run setup to the falling-edge flop: {min(setup_ff1) * 1e12:.0f} ps", flush=True)
        print(f"least run_line setup to the rising-edge flop: {min(setup_ff2) * 1e12:.0f} ps", flush=True)
        print(f"en_pfd after refd n, least: {min(en_after) * 1e12:.0f} ps", flush=True)
        print(f"en_pfd ahead of fb n and refd n+1, least: {min(en_before) * 1e12:.0f} ps", flush=True)
    else:
        print("no case reached edge n+1, so no margin of the chain is measured", flush=True)
    print(f"pair_errors = {errors}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, measure.MeasureError, ValueError, IndexError) as err:
        print(f"startpfd bench failed: {err}", file=sys.stderr)
        sys.exit(1)
