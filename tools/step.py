"""Transimpedance, bandwidth and peaking from small current steps in a transient."""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from rawfile import RawError, read  # noqa: E402

REFERENCE_HZ = 20e6
ZT_HZ = 100e6
TOP_HZ = 10e9
LONGEST_S = 200e-9
SHORTEST_S = 50e-9
LEAD_S = 1e-9


class StepError(Exception):
    pass


def edges(time, values):
    """Start times and signs of the changes in a piecewise-constant stimulus."""
    span = np.max(values) - np.min(values)
    if span == 0:
        return []
    moving = np.abs(np.diff(values)) > 1e-6 * span
    found = []
    index = 0
    while index < len(moving):
        if moving[index]:
            end = index
            while end < len(moving) and moving[end]:
                end += 1
            found.append((time[index], np.sign(values[end] - values[index])))
            index = end
        else:
            index += 1
    return found


def grid():
    points = np.logspace(np.log10(REFERENCE_HZ), np.log10(TOP_HZ), 151)
    return np.unique(np.concatenate([points, [ZT_HZ]]))


def derivative_transform(time, values, frequencies):
    """Transform of the derivative of the linear interpolant of values."""
    slopes = np.diff(values) / np.diff(time)
    result = np.empty(len(frequencies), dtype=complex)
    for index, frequency in enumerate(frequencies):
        omega = 2 * np.pi * frequency
        phases = np.exp(-1j * omega * (time - time[0]))
        result[index] = np.sum(slopes * (phases[:-1] - phases[1:])) / (1j * omega)
    return result


def response(time, stimulus, output, start, stop):
    inside = (time >= start - LEAD_S) & (time <= stop)
    if np.count_nonzero(inside) < 20:
        raise StepError(f"too few samples in the window at {start * 1e9:.1f} ns")
    window_time = time[inside]
    frequencies = grid()
    drive = derivative_transform(window_time, stimulus[inside], frequencies)
    height = abs(stimulus[inside][-1] - stimulus[inside][0])
    if height == 0 or np.min(np.abs(drive)) < 0.5 * height:
        raise StepError(f"input edge at {start * 1e9:.1f} ns too slow for {TOP_HZ / 1e9:g} GHz")
    return frequencies, derivative_transform(window_time, output[inside], frequencies) / drive


def figures(frequencies, transfer):
    decibels = 20 * np.log10(np.abs(transfer))
    reference = np.interp(np.log10(REFERENCE_HZ), np.log10(frequencies), decibels)
    at_zt = frequencies == ZT_HZ
    above = np.flatnonzero(decibels >= reference - 3)
    if len(above) == 0 or above[-1] == len(frequencies) - 1:
        raise StepError("no -3 dB point below the top of the grid")
    last = above[-1]
    fraction = (reference - 3 - decibels[last]) / (decibels[last + 1] - decibels[last])
    bandwidth = 10 ** (np.log10(frequencies[last])
                       + fraction * (np.log10(frequencies[last + 1]) - np.log10(frequencies[last])))
    zt_index = np.flatnonzero(at_zt)[0]
    peaking = max(0.0, float(np.max(decibels[zt_index:]) - decibels[zt_index]))
    return float(np.abs(transfer[zt_index])), float(bandwidth), peaking


def windows(time, source, others):
    stops = sorted(edge for vector in others for edge, _ in edges(time, vector))
    found = []
    for start, sign in edges(time, source):
        if sign <= 0:
            continue
        stop = min([start + LONGEST_S, time[-1]] + [edge for edge in stops if edge > start])
        if stop - start < SHORTEST_S:
            raise StepError(f"window at {start * 1e9:.1f} ns is only {(stop - start) * 1e9:.1f} ns long")
        found.append((start, stop))
    return found


def vector(vectors, name):
    # ngspice writes a let vector under its own name or wrapped in v() or i()
    for key in (name, f"v({name})", f"i({name})"):
        if key in vectors:
            return vectors[key]
    raise StepError(f"no vector {name} in the record")


def measure(vectors):
    time = vector(vectors, "time")
    signal, dummy = vector(vectors, "signal"), vector(vectors, "dummy")
    light, inject = vector(vectors, "light"), vector(vectors, "inject")
    level, boost = vector(vectors, "level"), vector(vectors, "boost")
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise StepError("time does not increase")
    light_windows = windows(time, light, [inject, level, boost])
    dummy_windows = windows(time, inject, [light, level, boost])
    if not light_windows or len(light_windows) != len(dummy_windows):
        raise StepError(f"{len(light_windows)} light steps against {len(dummy_windows)} injection steps")
    results = []
    for (light_start, light_stop), (dummy_start, dummy_stop) in zip(light_windows, dummy_windows):
        frequencies, transfer = response(time, light, signal, light_start, light_stop)
        zt, bandwidth, signal_peaking = figures(frequencies, transfer)
        frequencies, transfer = response(time, inject, dummy, dummy_start, dummy_stop)
        _, dummy_bandwidth, dummy_peaking = figures(frequencies, transfer)
        average = float(np.interp(light_start, time, level))
        results.append({
            "light_ua": average * 1e6, "zt_kohm": zt / 1e3, "bw_ghz": bandwidth / 1e9,
            "signal_peaking_db": signal_peaking, "dummy_peaking_db": dummy_peaking,
            "dummy_bw_ghz": dummy_bandwidth / 1e9,
            "tia_peaking_db": max(signal_peaking, dummy_peaking),
        })
    return results


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("raw", nargs="?", default="step.raw")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    path = os.path.join(args.dir, args.raw)
    try:
        results = measure(read(path))
    except (RawError, StepError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for result in results:
        print(f"light {result['light_ua']:.1f} uA: signal peaking {result['signal_peaking_db']:.3f} dB,"
              f" dummy peaking {result['dummy_peaking_db']:.3f} dB, dummy bw {result['dummy_bw_ghz']:.3f} GHz")
        for name in ("zt_kohm", "bw_ghz", "tia_peaking_db"):
            print(f"{name} = {result[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
