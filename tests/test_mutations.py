"""Planted bugs in the loop and model figures, each caught by its known-answer tests."""

import hashlib
import re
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


def apply_patch(text, folder):
    """Apply a unified diff to the files under FOLDER; every hunk must match exactly where it says."""
    lines = text.splitlines(keepends=True)
    i = 0
    while i < len(lines):
        if not (lines[i].startswith("--- ") and i + 1 < len(lines) and lines[i + 1].startswith("+++ ")):
            i += 1
            continue
        target = folder / lines[i + 1][4:].split("\t")[0].strip().split("/", 1)[1]
        source = target.read_text().splitlines(keepends=True)
        i += 2
        shift = 0
        while i < len(lines) and lines[i].startswith("@@"):
            start = int(re.match(r"@@ -(\d+)", lines[i]).group(1)) - 1 + shift
            i += 1
            old, new = [], []
            while i < len(lines) and lines[i][:1] in (" ", "-", "+", "\n"):
                kind, body = lines[i][:1], lines[i][1:] or "\n"
                if kind in (" ", "-", "\n"):
                    old.append(body)
                if kind in (" ", "+", "\n"):
                    new.append(body)
                i += 1
            assert source[start:start + len(old)] == old, f"hunk at line {start + 1} of {target} does not match"
            source[start:start + len(old)] = new
            shift += len(new) - len(old)
        target.write_text("".join(source))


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
    planted_file = tmp_path / "model" / "figures.py"
    clean_text = planted_file.read_text()
    apply_patch((PATCHES / patch).read_text(), tmp_path)
    assert planted_file.read_text() != clean_text
    assert model_digest() == before, "the patch reached the product's model/"

    # the same tests must now fail, not error out
    planted = run_tests(tmp_path, selection)
    print(f"{patch}: planted, tests -k {selection}: {planted.stdout.strip().splitlines()[-1]}")
    assert planted.returncode == 1, planted.stdout + planted.stderr
    assert " failed" in planted.stdout.splitlines()[-1]
