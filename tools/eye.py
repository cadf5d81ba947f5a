#!/usr/bin/env python3
"""Eye opening and bit errors of a differential limiter output carrying a PRBS."""

import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from prbs import prbs  # noqa: E402


class EyeError(Exception):
    pass


def read_wave(path):
    """Time and value columns of an ngspice wrdata file with one vector."""
    if not os.path.isfile(path):
        raise EyeError(f"no waveform file {path}")
    times, values = [], []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2:
                raise EyeError(f"{path}:{number}: expected time and value, got {line.strip()!r}")
            try:
                time, value = float(fields[0]), float(fields[1])
            except ValueError:
                raise EyeError(f"{path}:{number}: not a number: {line.strip()!r}") from None
            if not (math.isfinite(time) and math.isfinite(value)):
                raise EyeError(f"{path}:{number}: not finite: {line.strip()!r}")
            times.append(time)
            values.append(value)
    if len(times) < 2:
        raise EyeError(f"{path}: fewer than two samples")
    times = np.array(times)
    if np.any(np.diff(times) < 0):
        raise EyeError(f"{path}: time runs backwards")
    return times, np.array(values)


def measure(times, values, bits, start, ui, first, count, window=0.05,
            max_delay=32, steps=64):
    """Best sampling phase, opening and errors over bits[first:first+count].

    The bit sent at index k sits at start + (k + delay + phase) * ui at the
    output. The delay in whole bits is taken where the output correlates best
    with the pattern, never by flipping the sign. The opening at a phase is the
    lowest one less the highest zero over phase +/- window.
    """
    sent = np.array(bits[first:first + count], dtype=bool)
    if sent.size != count:
        raise EyeError("pattern shorter than the evaluation window")
    if sent.all() or not sent.any():
        raise EyeError("pattern has no ones or no zeros in the window")
    index = np.arange(first, first + count)
    phases = np.arange(-steps // 2, steps + steps // 2) / steps
    offsets = np.linspace(-window, window, 5)

    if times[0] > start + (first - window) * ui:
        raise EyeError("waveform starts after the evaluation window")
    delays = [delay for delay in range(max_delay + 1)
              if start + (first + count + delay + 1 + window) * ui <= times[-1]]
    if not delays:
        raise EyeError("waveform ends before the evaluation window")

    def sample(delay, phase):
        return np.interp(start + (index + delay + phase) * ui, times, values)

    sign = np.where(sent, 1.0, -1.0)
    best_delay = max(
        delays,
        key=lambda delay: max(np.dot(sign, sample(delay, phase)) for phase in phases[steps // 2:steps + steps // 2:8]),
    )

    openings = []
    for phase in phases:
        around = np.array([sample(best_delay, phase + offset) for offset in offsets])
        openings.append(around[:, sent].min() - around[:, ~sent].max())
    openings = np.array(openings)

    # the centre of the open stretch around the best phase
    top = int(np.argmax(openings))
    level = openings[top] - 1e-6 * max(1.0, abs(openings[top]))
    left = right = top
    while left > 0 and openings[left - 1] >= level:
        left -= 1
    while right < len(openings) - 1 and openings[right + 1] >= level:
        right += 1
    centre = (left + right) // 2
    phase, opening = phases[centre], openings[centre]
    decided = sample(best_delay, phase) > 0.0
    errors = int(np.count_nonzero(decided != sent))
    result = {
        "eye_mv": opening * 1000.0,
        "bit_errors": errors,
        "delay_ns": (best_delay + phase) * ui * 1e9,
    }
    if errors == 0:
        result.update(edges(times, values, sent, start + (first + best_delay + phase) * ui, ui))
    return result


def edges(times, values, sent, centre, ui, grid=101):
    """Zero crossings and eye crossing of the transitions in a sampled window.

    centre is the sampling instant of the first bit. Each transition is placed
    against its boundary, half a UI after the sampling instant of the bit before
    it. DCD is the mean rising crossing less the mean falling one, so a positive
    figure means shortened ones. The crossing level is where the mean rising edge
    meets the mean falling edge, in mV and in percent of the swing between the
    mean one and the mean zero at the sampling instants.
    """
    changes = np.nonzero(sent[1:] != sent[:-1])[0]
    if changes.size == 0:
        raise EyeError("no transitions in the evaluation window")
    rising, falling, missing = [], [], 0
    offsets = np.linspace(-0.5, 0.5, grid)
    rise_shapes, fall_shapes = [], []
    for bit in changes:
        before = centre + bit * ui
        boundary = before + 0.5 * ui
        inside = slice(np.searchsorted(times, before, "right"), np.searchsorted(times, before + ui, "left"))
        window_times = np.concatenate(([before], times[inside], [before + ui]))
        window_values = np.interp(window_times, times, values)
        upward = bool(sent[bit + 1])
        level = window_values if upward else -window_values
        crossed = np.nonzero((level[:-1] <= 0.0) & (level[1:] > 0.0))[0]
        if crossed.size == 0:
            missing += 1
            continue
        last = crossed[-1]
        fraction = -level[last] / (level[last + 1] - level[last])
        when = window_times[last] + fraction * (window_times[last + 1] - window_times[last])
        (rising if upward else falling).append(when - boundary)
        shape = np.interp(boundary + offsets * ui, times, values)
        (rise_shapes if upward else fall_shapes).append(shape)
    if not rising or not falling:
        raise EyeError("no rising or no falling zero crossing in the evaluation window")

    one = np.interp(centre + np.nonzero(sent)[0] * ui, times, values).mean()
    zero = np.interp(centre + np.nonzero(~sent)[0] * ui, times, values).mean()
    rise_mean = np.mean(rise_shapes, axis=0)
    fall_mean = np.mean(fall_shapes, axis=0)
    gap = rise_mean - fall_mean
    meets = np.nonzero((gap[:-1] <= 0.0) & (gap[1:] > 0.0))[0]
    if meets.size == 0:
        raise EyeError("the mean rising and falling edges do not cross within a UI")
    near = meets[np.argmin(np.abs(offsets[meets]))]
    fraction = -gap[near] / (gap[near + 1] - gap[near])
    cross = (rise_mean[near] + fraction * (rise_mean[near + 1] - rise_mean[near])
             + fall_mean[near] + fraction * (fall_mean[near + 1] - fall_mean[near])) / 2.0

    if missing:
        raise EyeError(f"{missing} transitions without a zero crossing between their sampling instants")
    spread = np.concatenate((rising, falling))
    return {
        "cross_mv": cross * 1000.0,
        "cross_pct": 100.0 * (cross - zero) / (one - zero),
        "dcd_ps": (np.mean(rising) - np.mean(falling)) * 1e12,
        "jitter_pp_ps": (spread.max() - spread.min()) * 1e12,
    }


def plot(times, values, start, ui, first, count, delay_ns, path, title=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    origin = start + first * ui + delay_ns * 1e-9 - 0.5 * ui
    figure, axes = plt.subplots(figsize=(8, 4), dpi=100)
    for bit in range(count - 1):
        left = origin + bit * ui
        keep = (times >= left) & (times <= left + 2 * ui)
        axes.plot((times[keep] - left) / ui, values[keep] * 1000.0, color="tab:blue", lw=0.5, alpha=0.4)
    axes.set_xlim(0, 2)
    axes.set_xlabel("time (UI)")
    axes.set_ylabel("OUTP - OUTN (mV)")
    axes.grid(alpha=0.3)
    if title:
        axes.set_title(title, fontsize=7)
    figure.tight_layout()
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--wave", default="eye.txt")
    parser.add_argument("--order", type=int, default=7)
    parser.add_argument("--start", type=float, default=1.2e-6)
    parser.add_argument("--ui", type=float, default=800e-12)
    parser.add_argument("--skip-periods", type=int, default=1)
    parser.add_argument("--periods", type=int, default=2)
    parser.add_argument("--plot")
    args = parser.parse_args(argv)

    try:
        period = (1 << args.order) - 1
        bits = prbs(args.order, period * (args.skip_periods + args.periods))
        times, values = read_wave(os.path.join(args.folder, args.wave))
        first, count = period * args.skip_periods, period * args.periods
        result = measure(times, values, bits, args.start, args.ui, first, count)
    except EyeError as error:
        print(f"eye: {error}", file=sys.stderr)
        return 1

    print(f"eye_mv = {result['eye_mv']:.3f}")
    print(f"bit_errors = {result['bit_errors']}")
    print(f"eye_delay_ns = {result['delay_ns']:.4f}")
    if result["bit_errors"]:
        print("eye: bit errors, so no crossing, duty-cycle or jitter figures", file=sys.stderr)
    else:
        print(f"cross_mv = {result['cross_mv']:.2f}")
        print(f"cross_pct = {result['cross_pct']:.2f}")
        print(f"dcd_ps = {result['dcd_ps']:.2f}")
        print(f"jitter_pp_ps = {result['jitter_pp_ps']:.2f}")
    if args.plot:
        plot(times, values, args.start, args.ui, first, count, result["delay_ns"], args.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
