"""Planted bugs in the loop and model figures, each caught by its known-answer tests."""

import hashlib
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = ROOT / "tests" / "mutations"

# each patch with the known-answer tests that must catch it
CAUGHT_BY = {
    "skew_sign.patch": "skew",
    "spe_doubled.patch": "spe",
    "pump_doubled.patch": "pump",
}


def model_digest():
    return hashlib.sha256(b"".join(p.read_bytes() for p in sorted((ROOT / "model").glob("*.py")))).hexdigest()


def copy_project(folder):
    """model/ and the figure tests in FOLDER, laid out as in the project."""
    shutil.copytree(ROOT / "model", folder / "model", ignore=shutil.ignore_patterns("__pycache__"))
    (folder / "tests" / "cases").mkdir(parents=True)
    for name in ("conftest.py", "test_figures.py"):
        shutil.copy(ROOT / "tests" / name, folder / "tests" / name)
    shutil.copy(ROOT / "tests" / "cases" / "loop_step_slow_300.txt", folder / "tests" / "cases")


def run_tests(folder, selection):
    return subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "--rootdir", str(folder),
                           str(folder / "tests" / "test_figures.py"), "-k", selection],
                          cwd=folder, capture_output=True, text=True, timeout=120)


def test_every_patch_has_its_tests():
    assert sorted(p.name for p in PATCHES.glob("*.patch")) == sorted(CAUGHT_BY)
    for patch in PATCHES.glob("*.patch"):
        assert patch.read_text().startswith("This is a deliberate test bug"), patch.name


@pytest.mark.parametrize("patch, selection", sorted(CAUGHT_BY.items()))
def test_planted_bug_is_caught(tmp_path, patch, selection):
    before = model_digest()
    copy_project(tmp_path)

    # check the copy passes before the bug goes in
    clean = run_tests(tmp_path, selection)
    print(f"{patch}: clean copy, tests -k {selection}: {clean.stdout.strip().splitlines()[-1]}")
    assert clean.returncode == 0, clean.stdout + clean.stderr

    # plant the bug in the copy only
    applied = subprocess.run(["patch", "-p1", "--batch", "--no-backup-if-mismatch", "-d", str(tmp_path),
                              "-i", str(PATCHES / patch)], capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    assert model_digest() == before, "the patch reached the product's model/"

    # the same tests must now fail, not error out
    planted = run_tests(tmp_path, selection)
    print(f"{patch}: planted, tests -k {selection}: {planted.stdout.strip().splitlines()[-1]}")
    assert planted.returncode == 1, planted.stdout + planted.stderr
    assert " failed" in planted.stdout.splitlines()[-1]
