import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
TOOLS = os.path.join(HERE, "..", "tools")
sys.path.insert(0, HERE)

from rawwriter import write_raw  # noqa: E402

RISE = 40e-12
STEP = 1e-6
GAIN = 3000.0
SETTLE = 10e-9


def second_order(frequency, quality):
    omega = 2 * np.pi * frequency

    def step(t):
        damping = 1 / (2 * quality)
        ringing = omega * np.sqrt(1 - damping**2)
        decay = np.exp(-damping * omega * t)
        return 1 - decay * (np.cos(ringing * t) + damping / np.sqrt(1 - damping**2) * np.sin(ringing * t))

    def magnitude(f):
        x = f / frequency
        return 1 / np.sqrt((1 - x**2) ** 2 + (x / quality) ** 2)

    return step, magnitude


def first_order(frequency):
    def step(t):
        return 1 - np.exp(-2 * np.pi * frequency * t)

    def magnitude(f):
        return 1 / np.sqrt(1 + (f / frequency) ** 2)

    return step, magnitude


def ramp_response(step):
    """Response to a current that rises linearly over RISE, on a fine grid."""
    tau = np.arange(0, SETTLE, 0.25e-12)
    integral = np.concatenate([[0], np.cumsum(0.5 * (step(tau[1:]) + step(tau[:-1])) * np.diff(tau))])
    delayed = np.interp(tau - RISE, tau, integral, left=0)
    return tau, (integral - delayed) / RISE


def record(signal_system, dummy_system, levels=(20e-6, 60e-6)):
    """Boost, then a light step and an injection step in narrow mode, at each level."""
    events = []
    times = [np.arange(0, 1.2e-6 * len(levels) + 0.2e-6, 1e-9)]
    for index, level in enumerate(levels):
        origin = 1.2e-6 * index
        events.append((origin + 0.05e-6, origin + 0.7e-6, origin + 0.8e-6, origin + 1.0e-6, level))
    for _, _, light_at, inject_at, _ in events:
        for edge in (light_at, inject_at):
            times.append(edge + np.arange(0, SETTLE, 1e-12))
    for level_at, boost_off, light_at, inject_at, _ in events:
        times.append(np.array([level_at, level_at + 1e-10, boost_off, boost_off + 1e-10,
                               light_at + RISE, inject_at + RISE]))
    time = np.unique(np.concatenate(times))

    level = np.full_like(time, levels[0])
    boost = np.zeros_like(time)
    light = np.zeros_like(time)
    inject = np.zeros_like(time)
    signal = np.full_like(time, 0.3)
    dummy = np.full_like(time, 1.5)
    signal_tau, signal_shape = ramp_response(signal_system[0])
    dummy_tau, dummy_shape = ramp_response(dummy_system[0])
    for index, (level_at, boost_off, light_at, inject_at, value) in enumerate(events):
        boost += np.where((time >= level_at - 0.04e-6) & (time < boost_off), 1.2, 0)
        boost[(time > boost_off) & (time < boost_off + 1e-10)] = 0.6
        if index:
            level = np.where(time >= level_at + 1e-10, value, level)
            light = np.where((time >= level_at) & (time < light_at), 0, light)
            signal[time >= level_at] -= GAIN * STEP
        light = np.where(time >= light_at, np.clip((time - light_at) / RISE, 0, 1) * STEP, light)
        inject = np.where(time >= inject_at, np.clip((time - inject_at) / RISE, 0, 1) * STEP + index * STEP,
                          inject)
        after = time >= light_at
        signal[after] += GAIN * STEP * np.interp(time[after] - light_at, signal_tau, signal_shape)
        after = time >= inject_at
        dummy[after] += GAIN * STEP * np.interp(time[after] - inject_at, dummy_tau, dummy_shape)
    return {"time": time, "signal": signal, "dummy": dummy, "light": light, "inject": inject,
            "level": level, "boost": boost}


def expected(system):
    magnitude = system[1]
    frequencies = np.logspace(np.log10(20e6), 10, 20001)
    decibels = 20 * np.log10(magnitude(frequencies))
    reference = 20 * np.log10(magnitude(20e6))
    bandwidth = frequencies[np.flatnonzero(decibels >= reference - 3)[-1]]
    upper = frequencies >= 100e6
    peaking = max(0.0, decibels[upper].max() - 20 * np.log10(magnitude(100e6)))
    return GAIN * magnitude(100e6) / 1e3, bandwidth / 1e9, peaking


def run(folder, *arguments):
    command = [sys.executable, os.path.join(TOOLS, "step.py"), "--dir", str(folder), *arguments]
    return subprocess.run(command, capture_output=True, text=True, timeout=300)


def parsed(output):
    figures = {}
    for line in output.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures.setdefault(name, []).append(float(value))
    return figures


def measured(folder, vectors):
    write_raw(folder / "step.raw", vectors)
    done = run(folder)
    assert done.returncode == 0, done.stderr
    return parsed(done.stdout)


def test_second_order_known_answer(tmp_path):
    system = second_order(1.2e9, 1.0)
    figures = measured(tmp_path, record(system, first_order(3e9)))
    zt, bandwidth, peaking = expected(system)
    assert bandwidth == pytest.approx(1.5265, rel=2e-3)
    assert peaking == pytest.approx(1.219, abs=2e-3)
    assert figures["zt_kohm"] == pytest.approx([zt, zt], rel=2e-3)
    assert figures["bw_ghz"] == pytest.approx([bandwidth, bandwidth], rel=5e-3)
    assert figures["tia_peaking_db"] == pytest.approx([peaking, peaking], abs=0.02)


def test_first_order_is_flat(tmp_path):
    figures = measured(tmp_path, record(first_order(1.5e9), first_order(2e9)))
    assert figures["bw_ghz"] == pytest.approx([1.5, 1.5], rel=5e-3)
    assert figures["zt_kohm"] == pytest.approx([3.0 / np.sqrt(1 + (0.1 / 1.5) ** 2)] * 2, rel=2e-3)
    assert figures["tia_peaking_db"] == pytest.approx([0, 0], abs=1e-3)


def test_only_the_dummy_peaks(tmp_path):
    signal = first_order(1.5e9)
    dummy = second_order(1.4e9, 1.1)
    figures = measured(tmp_path, record(signal, dummy))
    assert figures["bw_ghz"] == pytest.approx([1.5, 1.5], rel=5e-3)
    assert figures["tia_peaking_db"] == pytest.approx([expected(dummy)[2]] * 2, abs=0.02)
    assert min(figures["tia_peaking_db"]) > 1.0


@pytest.mark.parametrize("dummy_worse", [True, False])
def test_worse_tia_in_both_orders(tmp_path, dummy_worse):
    mild, strong = second_order(1.3e9, 0.85), second_order(1.3e9, 1.3)
    signal, dummy = (mild, strong) if dummy_worse else (strong, mild)
    figures = measured(tmp_path, record(signal, dummy))
    worse = expected(strong)[2]
    assert worse > expected(mild)[2] + 1.0
    assert figures["tia_peaking_db"] == pytest.approx([worse, worse], abs=0.02)
    assert figures["bw_ghz"] == pytest.approx([expected(signal)[1]] * 2, rel=5e-3)


def test_missing_record_fails(tmp_path):
    done = run(tmp_path)
    assert done.returncode != 0
    assert " = " not in done.stdout


def test_missing_vector_fails(tmp_path):
    vectors = record(first_order(1.5e9), first_order(1.5e9))
    del vectors["dummy"]
    write_raw(tmp_path / "step.raw", vectors)
    done = run(tmp_path)
    assert done.returncode != 0
    assert " = " not in done.stdout


def test_garbled_record_fails(tmp_path):
    write_raw(tmp_path / "step.raw", record(first_order(1.5e9), first_order(1.5e9)))
    data = (tmp_path / "step.raw").read_bytes()
    (tmp_path / "step.raw").write_bytes(data[: len(data) // 2])
    done = run(tmp_path)
    assert done.returncode != 0
    assert " = " not in done.stdout


def test_record_without_steps_fails(tmp_path):
    vectors = record(first_order(1.5e9), first_order(1.5e9))
    vectors["inject"] = np.zeros_like(vectors["time"])
    write_raw(tmp_path / "step.raw", vectors)
    done = run(tmp_path)
    assert done.returncode != 0
    assert " = " not in done.stdout
