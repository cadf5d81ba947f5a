import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases", "plots")
sys.path.insert(0, os.path.join(HERE, "..", "tools"))

import datasheet_plots  # noqa: E402


def run(folder, out):
    return subprocess.run(
        [sys.executable, os.path.join(HERE, "..", "tools", "datasheet_plots.py"),
         "--wake", folder, "--out", str(out)],
        capture_output=True, text=True)


def test_ready_edge_of_a_known_wake(tmp_path):
    done = run(os.path.join(CASES, "known"), tmp_path)
    assert done.returncode == 0, done.stderr
    # READY ramps from 0 to 1.2 V between 400 and 500 ns, so it crosses 0.6 V at 450 ns
    assert done.stdout.strip() == "ready_ns = 450.00"
    assert (tmp_path / "wake_tt.png").stat().st_size > 0


def test_falling_ready_fails(tmp_path):
    done = run(os.path.join(CASES, "wake_falling"), tmp_path)
    assert done.returncode == 1
    assert "READY never rises" in done.stderr


def test_short_line_fails(tmp_path):
    done = run(os.path.join(CASES, "wake_short"), tmp_path)
    assert done.returncode == 1
    assert "wake.txt:5: expected 4 columns" in done.stderr


def test_garbled_number_fails(tmp_path):
    done = run(os.path.join(CASES, "wake_garbled"), tmp_path)
    assert done.returncode == 1
    assert "wake.txt:7: not a number" in done.stderr


def test_missing_file_fails(tmp_path):
    done = run(str(tmp_path), tmp_path)
    assert done.returncode == 1
    assert "no data file" in done.stderr
    assert not (tmp_path / "wake_tt.png").exists()


def test_columns_of_two_vectors():
    times, offset, ready = datasheet_plots.read_columns(os.path.join(CASES, "known", "wake.txt"), 2)
    assert times[1] == pytest.approx(1e-7)
    assert offset[2] == pytest.approx(-80.0)
    assert ready[5] == pytest.approx(1.2)
