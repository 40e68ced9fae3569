"""The phase model's table for the logic bench"""

from pathlib import Path

import pytest

import logic_table
import phase

ROOT = Path(__file__).resolve().parent.parent


class StubLine:
    def __call__(self, v, band):
        return (2.0 - v) * 1e-9 * (band + 1)


class StubNode:
    def __call__(self, v):
        return 1.8e-12

    def preset_tau(self):
        return 30e-9


def stub_pump(e, v):
    return 20e-6 * e + 1e-17 * v


def groups(text):
    """{label: numbers} of a table, in the order the bench reads it."""
    body = [line for line in text.splitlines() if not line.startswith("#")]
    found, label = {}, None
    for word in " ".join(body).split():
        try:
            value = float(word)
        except ValueError:
            label = word
            found[label] = []
            continue
        found[label].append(value)
    return found


def test_table_groups_and_units():
    ladder = {"low": 0.54, "preset": 0.64, "high": 0.74}
    detector = phase.DetectorTiming(180e-12, 97e-12, 150e-12, 98e-12, 250e-12)
    text = logic_table.table_text("tt", ladder, StubNode(), detector, StubLine(), stub_pump, 1.2)
    found = groups(text)
    print({k: len(v) for k, v in found.items()})
    assert list(found) == ["ladder", "node", "detector", "line", "pump", "end"]
    assert found["ladder"] == [0.54, 0.64, 0.74, 1.2]
    assert found["node"] == pytest.approx([1.8, 30.0])
    assert found["detector"] == pytest.approx([0.18, 0.097, 0.15, 0.098, 0.25])

    # line: points, first vctrl and step, then every band in ns
    points, first, step = found["line"][:3]
    delays = found["line"][3:]
    assert len(delays) == 8 * points
    assert delays[0] == pytest.approx(2.0 - first, rel=1e-5)
    assert delays[-1] == pytest.approx(8 * (2.0 - (first + (points - 1) * step)), rel=1e-5)

    # pump: charge in fC against error in ns, a late tap 8 giving positive charge
    count_v, v0, dv, count_e, e0, de = found["pump"][:6]
    charges = found["pump"][6:]
    assert len(charges) == count_v * count_e
    assert charges[0] == pytest.approx(stub_pump(e0 * 1e-9, v0) * 1e15, rel=1e-5)
    assert charges[int(count_e) - 1] > 0 > charges[0]


def test_committed_table_reads():
    found = groups((ROOT / "tb" / "model_tt.txt").read_text())
    assert list(found) == ["ladder", "node", "detector", "line", "pump", "end"]
    low, preset, high, vdd = found["ladder"]
    assert low < preset < high < vdd
    points = int(found["line"][0])
    assert len(found["line"]) == 3 + 8 * points
    count_v, count_e = int(found["pump"][0]), int(found["pump"][3])
    assert len(found["pump"]) == 6 + count_v * count_e
