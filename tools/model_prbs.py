#!/usr/bin/env python3
"""The fitted model on a PRBS-15 from power-down: limiter eye and bit errors."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import eye  # noqa: E402
import model_bench  # noqa: E402
from prbs import prbs  # noqa: E402

ORDER = 15
UI = 800e-12
START = 1.2e-6


def main():
    root = os.getcwd()
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        cells = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as missing:
        print(f"model_prbs: {missing.args[0]} is not set", file=sys.stderr)
        return 1

    # one period to settle the pattern, one measured
    period = (1 << ORDER) - 1
    bits = prbs(ORDER, 2 * period)
    try:
        params_dir, _ = model_bench.fitted(root, folder, header, cells, corner)
        times, values = model_bench.pattern(root, params_dir, params_dir, bits, 20e-6, 10e-6, START)
        result = eye.measure(times, values, bits, START, UI, period, period)
    except (model_bench.RunError, model_bench.FitError, eye.EyeError, OSError, ValueError) as error:
        print(f"model_prbs: {error}", file=sys.stderr)
        return 1
    print(f"eye_mv = {result['eye_mv']:.3f}")
    print(f"bit_errors = {result['bit_errors']}")
    if result["bit_errors"] == 0:
        print(f"dcd_ps = {result['dcd_ps']:.2f}")
        print(f"jitter_pp_ps = {result['jitter_pp_ps']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
