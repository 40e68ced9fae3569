"""The parsing in tb/run.tcl."""

import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RUNNER = ROOT / "tb" / "run.tcl"
CASES = ROOT / "tests" / "cases"


def runner(*args):
    return subprocess.run(["tclsh", str(RUNNER), *map(str, args)], cwd=ROOT, capture_output=True,
                          text=True, timeout=600)


def test_summary_pass():
    result = runner("parse-summary", CASES / "logic_summary_pass.txt")
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == ["passed", "12", "failed", "0"]


def test_summary_counts_failures():
    result = runner("parse-summary", CASES / "logic_summary_fail.txt")
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == ["passed", "79", "failed", "4"]


@pytest.mark.parametrize("case", ["logic_summary_missing.txt", "logic_summary_garbled.txt"])
def test_summary_rejects_bad_log(case):
    result = runner("parse-summary", CASES / case)
    assert result.returncode != 0
    assert "summary" in result.stderr


def test_summary_rejects_missing_file(tmp_path):
    result = runner("parse-summary", tmp_path / "absent.txt")
    assert result.returncode != 0


def test_meas_values():
    result = runner("parse-meas", CASES / "logic_meas_ok.txt", "t_step", "t_run")
    assert result.returncode == 0, result.stderr
    values = dict(line.split() for line in result.stdout.splitlines())
    assert float(values["t_run"]) == pytest.approx(218.489e-9)
    assert float(values["t_step"]) == pytest.approx(245.155e-9)


def test_meas_rejects_missing_name():
    result = runner("parse-meas", CASES / "logic_meas_ok.txt", "t_run", "t_lock")
    assert result.returncode != 0
    assert "t_lock" in result.stderr


def test_meas_rejects_garbled_value():
    result = runner("parse-meas", CASES / "logic_meas_garbled.txt", "t_run")
    assert result.returncode != 0
    assert "t_run" in result.stderr


def test_figure_value():
    result = runner("parse-figure", CASES / "logic_figure_ok.txt", "band_choice_cycles")
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == ["band_choice_cycles", "116"]


@pytest.mark.parametrize("case", ["logic_figure_garbled.txt", "logic_summary_pass.txt"])
def test_figure_rejects_bad_log(case):
    result = runner("parse-figure", CASES / case, "band_choice_cycles")
    assert result.returncode != 0
    assert "band_choice_cycles" in result.stderr

