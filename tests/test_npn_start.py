import os
import re
import shutil
import subprocess

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
DECK = os.path.join(HERE, "cases", "npn_start", "npn_start.sp")
CORNERS = ("hbt_typ", "hbt_bcs", "hbt_wcs")


def kit_library():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    library = os.path.join(root, "ihp-sg13g2", "libs.tech", "ngspice", "models", "cornerHBT.lib")
    assert os.path.isfile(library), f"no {library}"
    return library


def run_corner(folder, corner, zero):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    with open(DECK) as source:
        lines = source.read().splitlines()
    deck = folder / f"{corner}.sp"
    deck.write_text("\n".join([lines[0], f".lib {kit_library()} {corner}", *lines[1:]]) + "\n")
    command = ["ngspice", "-b", *(["-D", "zero"] if zero else []), str(deck)]
    done = subprocess.run(command, capture_output=True, text=True, timeout=300, cwd=folder)
    counts = dict(re.findall(r"^(solved|failed) = (\d+)", done.stdout, re.MULTILINE))
    assert set(counts) == {"solved", "failed"}, done.stdout + done.stderr
    cases = re.findall(r"^case \S+ \S+ (solved|failed)$", done.stdout, re.MULTILINE)
    assert len(cases) == 6
    assert cases.count("failed") == int(counts["failed"])
    return int(counts["solved"]), int(counts["failed"])


def totals(folder, zero):
    solved = failed = 0
    for corner in CORNERS:
        corner_solved, corner_failed = run_corner(folder, corner, zero)
        solved += corner_solved
        failed += corner_failed
    return solved, failed


def test_junction_guess_fails_at_125c(tmp_path):
    assert totals(tmp_path, zero=False) == (5, 13)


def test_zero_start_solves_every_case(tmp_path):
    assert totals(tmp_path, zero=True) == (18, 0)


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(AssertionError):
        run_corner(tmp_path, "hbt_typ", zero=False)
