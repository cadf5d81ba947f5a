import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import model_bench  # noqa: E402


def test_edge_of_a_linear_ramp():
    times = np.linspace(0.0, 1e-6, 1001)
    ramp = np.clip((times - 200e-9) / 80e-9, 0.0, 1.0) * 2.5
    delay, rise = model_bench.edge(times, ramp, 2.5, 100e-9)
    assert delay == pytest.approx(140e-9, abs=1e-11)
    assert rise == pytest.approx(80e-9, abs=1e-11)


def test_edge_ignores_what_comes_before_enable():
    times = np.linspace(0.0, 1e-6, 1001)
    early = np.where(times < 50e-9, 2.5, 0.0)
    ramp = early + np.clip((times - 300e-9) / 40e-9, 0.0, 1.0) * 2.5
    delay, rise = model_bench.edge(times, ramp, 2.5, 100e-9)
    assert delay == pytest.approx(220e-9, abs=1e-11)
    assert rise == pytest.approx(40e-9, abs=1e-11)


def test_edge_that_never_comes():
    times = np.linspace(0.0, 1e-6, 101)
    with pytest.raises(model_bench.FitError):
        model_bench.edge(times, np.zeros_like(times), 2.5, 100e-9)


def test_falling_crossing():
    freq = np.logspace(3, 10, 701)
    magnitude = 1 / np.sqrt(1 + (freq / 2e9) ** 2)
    assert model_bench.corner_frequency(freq, magnitude, 1e6) == pytest.approx(2e9, rel=2e-3)


def test_two_poles_in_either_order():
    freq = np.logspace(6, 10, 401)
    omega = 2 * math.pi * freq
    fast, slow = 20e-12, 90e-12
    magnitude = 1 / np.sqrt((1 + (omega * fast) ** 2) * (1 + (omega * slow) ** 2))
    first, second = model_bench.two_poles(freq, magnitude, 2e7, 5e9)
    assert sorted([first, second]) == [pytest.approx(fast, rel=0.05), pytest.approx(slow, rel=0.05)]


def test_operating_points_and_garbled_lines():
    log = "op narrow 20u vddsw 2.48 vo 1.57 injection 2e-05\nother line\n"
    points = model_bench.operating_points(log)
    assert points[("narrow", 20e-6)] == {"vddsw": 2.48, "vo": 1.57, "injection": 2e-05}
    assert ("boost", 20e-6) in model_bench.operating_points("op boost 2E-05 vo 1.5\n")
    with pytest.raises(model_bench.FitError):
        model_bench.operating_points("op narrow 20u vddsw nan? vo 1.57\n")
    with pytest.raises(model_bench.FitError):
        model_bench.printed_value("miller\n", "miller")


def test_columns_reject_a_short_or_garbled_record(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("0 1 0 2\n1 x 1 3\n")
    with pytest.raises(model_bench.FitError):
        model_bench.columns(str(path), 2)
    with pytest.raises(model_bench.FitError):
        model_bench.columns(str(tmp_path / "missing.txt"), 2)


def test_kick_of_a_decaying_overshoot():
    times = np.linspace(0.0, 1e-6, 10001)
    final = 0.83
    values = np.where(times < 250e-9, final * np.clip((times - 100e-9) / 40e-9, 0, 1),
                      final + 0.07 * np.exp(-(times - 250e-9) / 40e-9))
    at, height, decay = model_bench.kick(times, values, final, 100e-9)
    assert at == pytest.approx(150e-9, abs=0.2e-9)
    assert height == pytest.approx(0.07, abs=1e-4)
    assert decay == pytest.approx(40e-9, abs=0.5e-9)


def test_no_kick_without_overshoot():
    times = np.linspace(0.0, 1e-6, 1001)
    values = 0.83 * np.clip((times - 100e-9) / 40e-9, 0, 1)
    assert model_bench.kick(times, values, 0.83, 100e-9)[1] == 0.0
