import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))

import crossings  # noqa: E402

LIMITS = """
[[spec]]
name = "bw"
figure = "ac.bw_ghz"
min = 0.9
unit = "GHz"

[[spec]]
name = "f_low"
figure = "ac.f_low_khz"
max = 100
unit = "kHz"

[[spec]]
name = "loop_pm"
figure = "stab.loop_pm_deg"
min = 60
unit = "deg"

[[spec]]
name = "offset"
figure = "offset.offset_mv"
min = -2.0
max = 2.0
unit = "mV"
"""


@pytest.mark.parametrize("numbers", [[1.2, 0.8], [0.8, 1.2]])
def test_least_against_a_min_in_either_order(numbers):
    assert crossings.worst(numbers, 0.9, None) == 0.8


@pytest.mark.parametrize("numbers", [[40.0, 120.0], [120.0, 40.0]])
def test_greatest_against_a_max_in_either_order(numbers):
    assert crossings.worst(numbers, None, 100.0) == 120.0


@pytest.mark.parametrize("numbers", [[1.5, -1.8], [-1.8, 1.5]])
def test_two_sided_row_takes_the_side_nearest_its_bound(numbers):
    assert crossings.worst(numbers, -2.0, 2.0) == -1.8


def write_run(folder, name, bench, logs):
    for index, text in enumerate(logs):
        path = folder / name / "spec" / bench / f"run{index}"
        path.mkdir(parents=True)
        (path / "run.log").write_text(text)


def run(folder, limits, corners):
    return subprocess.run(
        [sys.executable, os.path.join(HERE, "..", "tools", "crossings.py"), str(folder),
         "--limits", str(limits), "--corners", *corners],
        capture_output=True, text=True)


def test_table_marks_a_miss(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    runs = tmp_path / "runs"
    write_run(runs, "hot", "ac", ["noise\nbw_ghz = 0.85\n", "bw_ghz = 1.1\n"])
    write_run(runs, "hot-offset", "offset", ["offset_mv = 2.3\n"])
    write_run(runs, "cold", "ac", ["bw_ghz = 1.5\nf_low_khz = 60\n"])
    write_run(runs, "cold-offset", "offset", ["offset_mv = nan\n"])
    write_run(runs, "hot-stab", "stab", ["loop_pm_deg = 70\nError: no operating point\n"])
    done = run(runs, limits, ["hot", "cold"])
    assert done.returncode == 0, done.stderr
    lines = {line.split(" | ")[0].strip("| "): line for line in done.stdout.splitlines()}
    assert "0.85 (missed)" in lines["bw"]
    assert "| 1.5 |" in lines["bw"]
    assert "2.3 (missed)" in lines["offset"]
    assert "nan (missed)" in lines["offset"]
    assert "no value" in lines["f_low"]
    assert "run failed" in lines["loop_pm"]
    assert "3 row and corner pairs missed" in done.stderr


def test_figures_after_an_aborted_analysis_are_a_failed_run(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    runs = tmp_path / "runs"
    write_run(runs, "cold", "ac", ["bw_ghz = 1.5\nf_low_khz = 60\n"])
    write_run(runs, "cold-stab", "stab", [
        "doAnalyses: TRAN:  Timestep too small; time = 1.6e-07\ntran simulation(s) aborted\n"
        "loop_pm_deg = 61.6\n"])
    done = run(runs, limits, ["cold"])
    lines = {line.split(" | ")[0].strip("| "): line for line in done.stdout.splitlines()}
    assert "run failed" in lines["loop_pm"]
    assert "61.6" not in lines["loop_pm"]


@pytest.mark.parametrize("log, corners, message", [
    ("bw_ghz = fast\n", ["hot"], "not a number"),
    ("bw_ghz = 1.0\n", ["hot", "cold"], "no run for corner cold"),
])
def test_garbled_value_or_missing_corner_fails(tmp_path, log, corners, message):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    runs = tmp_path / "runs"
    write_run(runs, "hot", "ac", [log])
    done = run(runs, limits, corners)
    assert done.returncode != 0
    assert message in done.stderr
