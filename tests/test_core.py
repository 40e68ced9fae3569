"""Figures of the loop-core benches."""

import json
from pathlib import Path

import numpy as np
import pytest

import cp
import pfd
import startpfd

CASES = Path(__file__).resolve().parent / "cases"


# pump mismatch
def test_mismatch_known_answer():
    worst, mean = cp.mismatch([20e-6, 20e-6], [19e-6, 21e-6])
    assert worst == pytest.approx(100 / 19.5, rel=1e-6)
    assert mean == pytest.approx(20.0, rel=1e-6)


def test_mismatch_worst_in_both_orders():
    first = cp.mismatch([20e-6, 10e-6], [20.2e-6, 11e-6])
    second = cp.mismatch([10e-6, 20e-6], [11e-6, 20.2e-6])
    assert first[0] == pytest.approx(second[0]) == pytest.approx(100 / 10.5, rel=1e-6)


def test_mismatch_sign_of_down_current():
    with pytest.raises(ValueError):
        cp.mismatch([20e-6], [-20e-6])


@pytest.mark.parametrize("up, dn", [([], []), ([20e-6, np.nan], [20e-6, 20e-6]), ([20e-6], [20e-6, 20e-6])])
def test_mismatch_rejects_bad_input(up, dn):
    with pytest.raises(ValueError):
        cp.mismatch(up, dn)


# pfd pulse widths
def pulse(t, rise, fall, vdd=1.2, edge=20e-12):
    return np.interp(t, [0, rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2, 1],
                     [0, 0, vdd, vdd, 0, 0])


def test_time_high_and_overlap():
    t = np.linspace(0, 3e-9, 3001)
    up = pulse(t, 1.0e-9, 1.2e-9)
    dn = pulse(t, 1.15e-9, 1.3e-9)
    assert pfd.time_high(t, up, 0.6, 0.5e-9, 2e-9) == pytest.approx(200e-12, abs=0.3e-12)
    assert pfd.time_high(t, dn, 0.6, 0.5e-9, 2e-9) == pytest.approx(150e-12, abs=0.3e-12)
    assert pfd.overlap_time(t, up, dn, 0.6, 0.5e-9, 2e-9) == pytest.approx(50e-12, abs=0.3e-12)


def test_time_high_rejects_bad_input():
    t = np.linspace(0, 3e-9, 301)
    v = pulse(t, 1e-9, 2e-9)
    with pytest.raises(ValueError):
        pfd.time_high(t, v, 0.6, 2e-9, 4e-9)
    v[5] = np.nan
    with pytest.raises(ValueError):
        pfd.time_high(t, v, 0.6, 0.5e-9, 2e-9)
    with pytest.raises(ValueError):
        pfd.overlap_time(t, v, v[:10], 0.6, 0.5e-9, 2e-9)


def test_dead_zone():
    deltas = [2, -2, 5, -5, 10, -10]
    assert pfd.dead_zone(deltas, deltas) == 0
    assert pfd.dead_zone(deltas, [0.2, -2, 5, -5, 10, -10]) == 2
    assert pfd.dead_zone(deltas, [2, -2, 5, 5, 10, -10]) == 5
    assert pfd.dead_zone(deltas[::-1], [-10, 10, -5, 5, -2, 0.2]) == 2
    # a constant offset is not a dead zone
    assert pfd.dead_zone(deltas, [d - 3 for d in deltas], offset=-3) == 0


@pytest.mark.parametrize("deltas, nets", [([], []), ([0, 0], [1, 1]), ([2, 5], [2]), ([2], [np.nan])])
def test_dead_zone_rejects_bad_input(deltas, nets):
    with pytest.raises(ValueError):
        pfd.dead_zone(deltas, nets)


# first compared pair
def load_case():
    return json.loads((CASES / "core_first_pair.json").read_text())


def check(case, variant):
    v = case[variant]
    return startpfd.first_pair(case["ref"], case["refd"], case["gate"], case["fb"], v["up"], v["dn"],
                               v.get("en", case["en"]), case["period"])


def test_first_pair_right():
    case = load_case()
    ok, n, _ = check(case, "right")
    assert ok and n == case["right"]["n"]


@pytest.mark.parametrize("variant", ["late_enable", "early_enable"])
def test_first_pair_wrong(variant):
    case = load_case()
    ok, n, _ = check(case, variant)
    assert not ok and n == case[variant]["n"]


def test_first_pair_missing_edges():
    case = load_case()
    with pytest.raises(ValueError):
        startpfd.first_pair(case["ref"], case["refd"], [], case["fb"], [1e-8], [1e-8], case["en"], case["period"])
    with pytest.raises(ValueError):
        startpfd.first_pair(case["ref"], case["refd"], case["gate"], case["fb"], [], [6.65e-9], case["en"],
                            case["period"])
