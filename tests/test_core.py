"""Figures of the loop-core benches."""

import json
from pathlib import Path

import numpy as np
import pytest

import cp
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


def test_first_pair_wrong_before_the_next_edge():
    # the line takes edge 0, and both pump pulses start before edge 1 exists
    ok, n, info = startpfd.first_pair([0.0], [0.1e-9], [0.05e-9], [1.0e-9], [1.2e-9], [1.1e-9], 0.5e-9,
                                      1.667e-9)
    assert not ok and n == 0 and "reason" in info


def test_first_pair_line_before_any_reference_edge():
    ok, n, info = startpfd.first_pair([1e-9, 2.667e-9], [1.1e-9], [0.5e-9], [1.5e-9], [2e-9], [2e-9],
                                      0.8e-9, 1.667e-9)
    assert not ok and n is None
