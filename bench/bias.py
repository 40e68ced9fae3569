#!/usr/bin/env python3
"""Bias start-up from a supply ramp, power-down and restart."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import spice  # noqa: E402

RAMP_US = 1.0


def deck(vdd):
    return "\n".join([
        "bias start-up and power-down",
        spice.includes(),
        f"vdd vdd 0 pwl(0 0 {RAMP_US}u {vdd})",
        # en follows the supply, drops at 3 us and returns at 4 us
        f"ven en 0 pwl(0 0 {RAMP_US}u {vdd} 3u {vdd} 3.01u 0 4u 0 4.01u {vdd})",
        "xbias vdd 0 en ibcp ibamp bias",
        "xcp ibcp ibcp sense vdd sg13_lv_pmos w=8u l=1u ng=1 m=1",
        "vsense vdd sense 0",
        "xamp ibamp ibamp vdd vdd sg13_lv_pmos w=8u l=1u ng=1 m=1",
        ".tran 2n 6u",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        "run",
        "meas tran ion avg i(vsense) from=2.5u to=3u",
        "meas tran ioff avg i(vsense) from=3.8u to=4u",
        "meas tran irestart avg i(vsense) from=5.5u to=6u",
        "meas tran isupply avg i(vdd) from=2.5u to=3u",
        ".endc",
        ".end",
    ]) + "\n"


def main():
    c = spice.corner()
    print(f"bias: corner {c['name']}, supply ramp {RAMP_US} us", flush=True)
    log = spice.run(deck(c["vdd"]), "bias")
    on = spice.meas(log, "ion")
    off = spice.meas(log, "ioff")
    again = spice.meas(log, "irestart")
    supply = -spice.meas(log, "isupply")
    if on < 5e-6 or again < 5e-6:
        raise ValueError(f"bias did not start: {on * 1e6:.2f} uA after the ramp, {again * 1e6:.2f} uA after en")
    print(f"restart after en: {again * 1e6:.3f} uA", flush=True)
    print(f"bias supply current with both outputs loaded: {supply * 1e6:.1f} uA", flush=True)
    print(f"ib_ua = {on * 1e6:.3f}")
    print(f"ib_off_na = {off * 1e9:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, ValueError) as err:
        print(f"bias bench failed: {err}", file=sys.stderr)
        sys.exit(1)
