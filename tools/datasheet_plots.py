#!/usr/bin/env python3
"""Datasheet curves from the wrdata files of the ac, stab and wake benches."""

import argparse
import math
import os
import sys

import numpy as np

LIGHTS = ["5u", "20u", "60u"]
MODES = {"1": "boost", "0": "narrow"}
WIDTH, HEIGHT, DPI = 8.0, 4.0, 100


class PlotError(Exception):
    pass


def read_columns(path, count):
    """The columns of an ngspice wrdata file, which repeats the scale before every vector."""
    if not os.path.isfile(path):
        raise PlotError(f"no data file {path}")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * count:
                raise PlotError(f"{path}:{number}: expected {2 * count} columns, got {len(fields)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise PlotError(f"{path}:{number}: not a number: {line.strip()!r}") from None
            if not all(math.isfinite(value) for value in values):
                raise PlotError(f"{path}:{number}: not finite: {line.strip()!r}")
            if any(values[2 * index] != values[0] for index in range(count)):
                raise PlotError(f"{path}:{number}: the scale differs between vectors")
            rows.append(values)
    if len(rows) < 2:
        raise PlotError(f"{path}: fewer than two points")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise PlotError(f"{path}: the scale does not rise")
    return [data[:, 0]] + [data[:, 2 * index + 1] for index in range(count)]


def rising_edge(times, level):
    """First time the level crosses half its highest value upward."""
    half = 0.5 * level.max()
    if level.max() <= 0 or level[0] >= half:
        raise PlotError("READY never rises")
    above = np.nonzero((level[:-1] < half) & (level[1:] >= half))[0]
    if above.size == 0:
        raise PlotError("READY never rises")
    index = above[0]
    fraction = (half - level[index]) / (level[index + 1] - level[index])
    return times[index] + fraction * (times[index + 1] - times[index])


def figure(rows=1):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    shape, axes = plt.subplots(rows, 1, figsize=(WIDTH, HEIGHT if rows == 1 else 5.6), dpi=DPI,
                               sharex=True, squeeze=False)
    return plt, shape, axes[:, 0]


def transimpedance(folder, path):
    plt, shape, (axes,) = figure()
    for light in LIGHTS:
        frequency, zt = read_columns(os.path.join(folder, f"zt_{light}.txt"), 1)
        axes.semilogx(frequency, zt / 1000.0, label=f"{light.replace('u', ' uA')}")
    axes.axvline(100e6, color="grey", lw=0.8, ls=":")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("|VDATA - VREF| / IIN (kOhm)")
    axes.grid(alpha=0.3, which="both")
    axes.legend(title="average light")
    shape.tight_layout()
    shape.savefig(path)
    plt.close(shape)


def loop_gain(folder, path):
    plt, shape, (magnitude, phase) = figure(2)
    colours = {"1": "tab:red", "0": "tab:blue"}
    styles = {"5u": ":", "20u": "-", "60u": "--"}
    for mode, name in MODES.items():
        for light in LIGHTS:
            frequency, gain_db, phase_deg = read_columns(os.path.join(folder, f"loop_{mode}_{light}.txt"), 2)
            label = f"{name}, {light.replace('u', ' uA')}"
            magnitude.semilogx(frequency, gain_db, color=colours[mode], ls=styles[light], label=label)
            phase.semilogx(frequency, phase_deg, color=colours[mode], ls=styles[light])
    magnitude.axhline(0, color="grey", lw=0.8)
    phase.axhline(-120, color="grey", lw=0.8, ls=":")
    phase.set_ylim(-360, 0)
    magnitude.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axes in (magnitude, phase):
        axes.grid(alpha=0.3, which="both")
    magnitude.legend(ncol=2, fontsize="small")
    shape.tight_layout()
    shape.savefig(path)
    plt.close(shape)


def wake(folder, path):
    times, offset, ready = read_columns(os.path.join(folder, "wake.txt"), 2)
    when = rising_edge(times, ready)
    plt, shape, (whole, near) = figure(2)
    for axes in (whole, near):
        axes.plot(times * 1e6, offset, color="tab:blue", lw=0.8)
        axes.axvline(when * 1e6, color="tab:green", lw=1.0)
        axes.grid(alpha=0.3)
    near.set_ylim(-2.0, 2.0)
    whole.text(when * 1e6, 0.9, " READY", color="tab:green", transform=whole.get_xaxis_transform())
    whole.set_ylabel("VDATA - VREF (mV)")
    near.set_ylabel("VDATA - VREF (mV)")
    near.set_xlabel("time (us)")
    shape.tight_layout()
    shape.savefig(path)
    plt.close(shape)
    return when


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ac", help="run folder of the ac bench, with zt_5u.txt, zt_20u.txt and zt_60u.txt")
    parser.add_argument("--stab", help="run folder of the stab bench, with loop_MODE_LIGHT.txt")
    parser.add_argument("--wake", help="run folder of the wake bench, with wake.txt")
    parser.add_argument("--out", default="doc/plots")
    parser.add_argument("--suffix", default="tt")
    args = parser.parse_args(argv)
    if not (args.ac or args.stab or args.wake):
        parser.error("no run folder given")
    try:
        if args.ac:
            transimpedance(args.ac, os.path.join(args.out, f"zt_{args.suffix}.png"))
        if args.stab:
            loop_gain(args.stab, os.path.join(args.out, f"loop_{args.suffix}.png"))
        if args.wake:
            when = wake(args.wake, os.path.join(args.out, f"wake_{args.suffix}.png"))
            print(f"ready_ns = {when * 1e9:.2f}")
    except (PlotError, OSError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
