"""ngspice runs for the flaquad benches."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_SPICEINIT = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"


class SpiceError(RuntimeError):
    pass


def corner():
    """Corner values that signoff (or bench/hand_env.tcl) put in the environment."""
    try:
        return {
            "name": os.environ["SIGNOFF_CORNER"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "dir": Path(os.environ["SIGNOFF_DIR"]),
            "seed": os.environ.get("SIGNOFF_SEED", ""),
        }
    except KeyError as missing:
        raise SpiceError(f"no {missing} in the environment: run under signoff or source bench/hand_env.tcl") from None


def includes(extra=()):
    """Include lines for the corner header, the leaf netlists and the SPICE parents."""
    c = corner()
    lines = [f".include {c['header']}", f".include {c['netlist']}"]
    lines += [f".include {ROOT / 'spice' / name}" for name in extra]
    return "\n".join(lines)


def run(deck, name, folder=None, timeout_s=None, start=None):
    """Write DECK as NAME.sp in FOLDER (default: the run folder), run ngspice on one thread.

    START, a dict, is for runs of one circuit: an empty one takes this run's operating point, and
    a filled one is given to the deck as nodesets. Returns the log text. Raises SpiceError on a
    failed run.
    """
    folder = Path(folder or corner()["dir"])
    folder.mkdir(parents=True, exist_ok=True)
    if start:
        deck = with_nodesets(deck, start)

    # one thread, the kit's device models
    init = KIT_SPICEINIT.read_text() + "\nset num_threads=1\n"
    (folder / ".spiceinit").write_text(init)
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(deck)

    env = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    print(f"ngspice {name} in {folder}", flush=True)

    # write the log as the run goes, so a long run can be followed
    log_path = folder / f"{name}.log"
    with open(log_path, "w") as log_file:
        proc = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, env=env,
                              stdout=log_file, stderr=subprocess.STDOUT, timeout=timeout_s)
    log = log_path.read_text(errors="replace")
    if proc.returncode != 0 or re.search(r"^\s*(Error|ERROR)\b|simulation\(s\) aborted|Timestep too small", log, re.M):
        tail = "\n".join(log.splitlines()[-15:])
        raise SpiceError(f"ngspice {name} failed (exit {proc.returncode}):\n{tail}")
    if start is not None and not start:
        start.update(operating_point(log))
    return log


def operating_point(log):
    """Node voltages of the first initial transient solution that a log lists."""
    found = re.search(r"^Initial Transient Solution\n-+\n\s*Node\s+Voltage\n\s*-+\s+-+\n(.*?)\n\s*\n",
                      log, re.M | re.S)
    if not found:
        raise SpiceError("the log lists no initial transient solution")
    values = {}
    for line in found.group(1).splitlines():
        node, value = line.split()
        if "#" not in node:
            values[node] = float(value)
    return values


def with_nodesets(deck, values):
    """DECK with .nodeset lines for VALUES ahead of its control block, so that its operating
    point starts from an earlier run's and needs no gmin stepping."""
    items = [f"v({node})={value:.6g}" for node, value in values.items()]
    lines = [".nodeset " + " ".join(items[k:k + 8]) for k in range(0, len(items), 8)]
    found = re.search(r"^\.(control|end)\b", deck, re.M | re.I)
    if not found:
        raise SpiceError("the deck has no .control or .end line to put nodesets before")
    return deck[:found.start()] + "\n".join(lines) + "\n" + deck[found.start():]


def read_wrdata(path):
    """Columns of an ngspice wrdata file as {name: array}, written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.exists():
        raise SpiceError(f"no wrdata file {path}")
    with open(path) as f:
        head = f.readline().split()
        try:
            data = np.loadtxt(f, ndmin=2)
        except ValueError as err:
            raise SpiceError(f"unreadable wrdata file {path}: {err}") from None
    if data.size == 0 or data.shape[1] != len(head):
        raise SpiceError(f"wrdata file {path} has {data.shape[1] if data.size else 0} columns for {len(head)} names")
    # decks set wr_singlescale and wr_vecnames, so one time column leads
    return {name: data[:, i] for i, name in enumerate(head)}


def meas(log, name):
    """A 'name = value' line from an ngspice log; raises if missing."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", log, re.M)
    if not found:
        raise SpiceError(f"no measurement {name} in the log")
    try:
        return float(found[-1])
    except ValueError:
        raise SpiceError(f"measurement {name} reads {found[-1]!r}, not a number") from None
