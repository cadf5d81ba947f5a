import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import settle  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "settle")
ENABLE = 100e-9


def exponential(amplitude, tau, final=0.0, end=5.2e-6):
    times = np.linspace(0.0, end, 52001)
    offsets = np.where(times < ENABLE, final,
                       final + amplitude * np.exp(-(times - ENABLE) / tau))
    return times, offsets


def test_exponential():
    times, offsets = exponential(0.05, 100e-9)
    result = settle.settling_time(times, offsets, ENABLE)
    assert result == pytest.approx(100e-9 * math.log(50.0), abs=0.5e-9)


def test_negative_exponential_about_a_nonzero_end():
    times, offsets = exponential(-0.05, 100e-9, final=0.3e-3)
    result = settle.settling_time(times, offsets, ENABLE)
    assert result == pytest.approx(100e-9 * math.log(50.0), abs=0.5e-9)


def test_band_and_final_instant():
    times, offsets = exponential(0.05, 100e-9)
    wide = settle.settling_time(times, offsets, ENABLE, band=2e-3)
    assert wide == pytest.approx(100e-9 * math.log(25.0), abs=0.5e-9)


def test_overshoot_that_reenters():
    times = np.array([0.0, 100e-9, 150e-9, 300e-9, 450e-9, 1e-6, 5.2e-6])
    offsets = np.array([0.0, 0.0, 20e-3, -3e-3, 0.5e-3, 0.0, 0.0])
    result = settle.settling_time(times, offsets, ENABLE)
    assert result == pytest.approx(300e-9 + 150e-9 * 2.0 / 3.5 - ENABLE, abs=1e-12)


def test_within_band_throughout():
    times = np.array([0.0, 1e-6, 5.2e-6])
    offsets = np.array([0.2e-3, -0.3e-3, 0.1e-3])
    assert settle.settling_time(times, offsets, ENABLE) == 0.0


def test_file_record():
    times, offsets = settle.read_record(os.path.join(CASES, "exponential.txt"))
    result = settle.settling_time(times, offsets, ENABLE)
    assert result == pytest.approx(100e-9 * math.log(50.0), abs=1e-9)


def test_never_settles():
    times = np.linspace(0.0, 5.2e-6, 5201)
    offsets = 5e-3 * np.sin(2 * math.pi * times / 1e-6)
    with pytest.raises(settle.SettleError, match="leaves"):
        settle.settling_time(times, offsets, ENABLE)


def test_drift_through_the_final_instant():
    times = np.linspace(0.0, 5.2e-6, 521)
    offsets = 1e4 * times
    with pytest.raises(settle.SettleError, match="leaves"):
        settle.settling_time(times, offsets, ENABLE)


def test_ends_before_final():
    times, offsets = exponential(0.05, 100e-9, end=4.9e-6)
    with pytest.raises(settle.SettleError, match="ends"):
        settle.settling_time(times, offsets, ENABLE)
    with pytest.raises(settle.SettleError, match="ends"):
        settle.settling_time(*settle.read_record(os.path.join(CASES, "short.txt")), ENABLE)


def test_starts_after_enable():
    times, offsets = exponential(0.05, 100e-9)
    keep = times > 150e-9
    with pytest.raises(settle.SettleError, match="starts"):
        settle.settling_time(times[keep], offsets[keep], ENABLE)


@pytest.mark.parametrize("name", ["garbled.txt", "three_columns.txt", "missing.txt"])
def test_garbled_files(name):
    with pytest.raises(settle.SettleError):
        settle.read_record(os.path.join(CASES, name))


def test_garbled_values():
    times, offsets = exponential(0.05, 100e-9)
    bad = offsets.copy()
    bad[100] = float("nan")
    with pytest.raises(settle.SettleError, match="finite"):
        settle.settling_time(times, bad, ENABLE)
    backwards = times.copy()
    backwards[[10, 11]] = backwards[[11, 10]]
    with pytest.raises(settle.SettleError, match="increase"):
        settle.settling_time(backwards, offsets, ENABLE)
    with pytest.raises(settle.SettleError):
        settle.settling_time(times[:-1], offsets, ENABLE)
    with pytest.raises(settle.SettleError):
        settle.settling_time([], [], ENABLE)


def test_command_line(capsys):
    path = os.path.join(CASES, "exponential.txt")
    assert settle.main([path, "--enable", "100e-9"]) == 0
    printed = capsys.readouterr().out.split()
    assert printed[:2] == ["settle_ns", "="]
    assert float(printed[2]) == pytest.approx(391.2, abs=1.0)
    assert settle.main([os.path.join(CASES, "garbled.txt"), "--enable", "100e-9"]) == 1
