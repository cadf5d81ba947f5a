#!/usr/bin/env python3
"""Settling time of the receiver's offset after EN, from a record of VDATA - VREF."""

import argparse
import math
import sys

import numpy as np


class SettleError(Exception):
    pass


def read_record(path):
    """Time and offset columns of a two-column text record (ngspice wrdata or the model's)."""
    times, values = [], []
    try:
        handle = open(path)
    except OSError as error:
        raise SettleError(f"cannot read {path}: {error.strerror}") from None
    with handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2:
                raise SettleError(f"{path}:{number}: expected time and offset, got {line.strip()!r}")
            try:
                time, value = float(fields[0]), float(fields[1])
            except ValueError:
                raise SettleError(f"{path}:{number}: not a number: {line.strip()!r}") from None
            times.append(time)
            values.append(value)
    return np.array(times), np.array(values)


def settling_time(times, offsets, enable, final=5e-6, band=1e-3):
    """Time from enable until the offset stays within band of its value at final.

    The offset must also stay in the band from final to the end of the record, so
    a record that still moves at final has not settled. A record that ends before
    final, or starts after enable, cannot be judged.
    """
    times = np.asarray(times, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    if times.ndim != 1 or times.shape != offsets.shape:
        raise SettleError("time and offset columns differ in length")
    if times.size < 2:
        raise SettleError("fewer than two samples")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(offsets))):
        raise SettleError("the record holds a value that is not finite")
    if np.any(np.diff(times) <= 0):
        raise SettleError("time does not increase")
    if not (math.isfinite(enable) and math.isfinite(final) and band > 0 and enable < final):
        raise SettleError("enable must come before the final instant, and the band must be positive")
    if times[0] > enable:
        raise SettleError(f"record starts at {times[0]:.4g} s, after enable")
    if times[-1] < final:
        raise SettleError(f"record ends at {times[-1]:.4g} s, before {final:.4g} s")

    target = float(np.interp(final, times, offsets))
    deviation = offsets - target
    error = np.abs(deviation) - band
    after = times > final
    if np.any(error[after] > 0):
        raise SettleError(f"the offset leaves the {band * 1e3:g} mV band after {final * 1e6:g} us")

    outside = np.nonzero((error > 0) & (times <= final))[0]
    if outside.size == 0 or times[outside[-1]] < enable:
        return 0.0
    last = outside[-1]
    # the edge of the band on the side where the offset was last outside
    edge = math.copysign(band, deviation[last])
    fraction = (deviation[last] - edge) / (deviation[last] - deviation[last + 1])
    leaves = times[last] + fraction * (times[last + 1] - times[last])
    return max(0.0, leaves - enable)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="two columns: time in s, VDATA - VREF in V")
    parser.add_argument("--enable", type=float, required=True, help="EN rising edge, s")
    parser.add_argument("--final", type=float, default=5e-6)
    parser.add_argument("--band", type=float, default=1e-3)
    parser.add_argument("--name", default="settle_ns")
    args = parser.parse_args(argv)
    try:
        times, offsets = read_record(args.record)
        result = settling_time(times, offsets, args.enable, args.final, args.band)
    except SettleError as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1
    print(f"{args.name} = {result * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
