#!/usr/bin/env python3
"""Worst printed value of every specification row at each crossed corner, as one markdown table."""

import argparse
import math
import os
import re
import sys
import tomllib


class CrossingError(Exception):
    pass


def limits(paths):
    """Row name to (figure, min, max, unit) from the [[spec]] tables of the given TOML files."""
    rows = {}
    for path in paths:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
        for spec in data.get("spec", []):
            rows[spec["name"]] = (spec["figure"], spec.get("min"), spec.get("max"), spec.get("unit", ""))
    return rows


# an error line, or an analysis that ngspice gave up, after which a deck may go on
# and print figures from a state that is not a solution
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                   r"interrupted due to error", re.IGNORECASE)
PRINTED = re.compile(r"^\s*([a-z_][a-z0-9_]*) = (\S+)\s*$")


def figures(folder):
    """BENCH.NAME to the values printed under NAME in the logs of every run below folder/spec/BENCH.

    A run whose log holds an error gives no values, and its bench is returned
    among the failed ones, as signoff voids such a run.
    """
    spec = os.path.join(folder, "spec")
    if not os.path.isdir(spec):
        raise CrossingError(f"no spec folder in {folder}")
    found, failed = {}, set()
    for bench in sorted(os.listdir(spec)):
        if not os.path.isdir(os.path.join(spec, bench)):
            continue
        for run in sorted(os.listdir(os.path.join(spec, bench))):
            printed = {}
            for log in ("run.log", "post.log"):
                path = os.path.join(spec, bench, run, log)
                if not os.path.isfile(path):
                    continue
                with open(path, errors="replace") as handle:
                    for number, line in enumerate(handle, 1):
                        if ERROR.search(line):
                            failed.add(bench)
                        match = PRINTED.match(line)
                        if not match:
                            continue
                        try:
                            value = float(match.group(2))
                        except ValueError:
                            raise CrossingError(f"{path}:{number}: not a number: {line.strip()!r}") from None
                        printed.setdefault(f"{bench}.{match.group(1)}", []).append(value)
            if bench not in failed:
                for name, numbers in printed.items():
                    found.setdefault(name, []).extend(numbers)
    return found, failed


def worst(numbers, low, high):
    """The value nearest its limit, or past it: least against a min, greatest against a max."""
    if high is not None and low is not None:
        return max(numbers, key=lambda value: max(value - high, low - value))
    if high is not None:
        return max(numbers)
    if low is not None:
        return min(numbers)
    return max(numbers, key=abs)


def table(runs, bounds):
    """runs: corner to (BENCH.NAME to values, failed benches). Returns lines and the misses."""
    corners = list(runs)
    names = [name for name, bound in bounds.items()
             if any(bound[0] in runs[corner][0] or bound[0].split(".")[0] in runs[corner][1]
                    for corner in corners)]
    lines = ["| Row | Limit | " + " | ".join(corners) + " |",
             "|---|---|" + "---|" * len(corners)]
    misses = failures = 0
    for name in names:
        figure, low, high, unit = bounds[name]
        limit = " to ".join(f"{bound:g}" for bound in (low, high) if bound is not None) + f" {unit}"
        if low is not None and high is None:
            limit = f"at least {low:g} {unit}"
        if high is not None and low is None:
            limit = f"at most {high:g} {unit}"
        cells = []
        for corner in corners:
            found, failed = runs[corner]
            numbers = found.get(figure)
            if figure.split(".")[0] in failed:
                failures += 1
                cells.append("run failed")
                continue
            if not numbers:
                cells.append("no value")
                continue
            if not all(math.isfinite(number) for number in numbers):
                misses += 1
                cells.append("nan (missed)")
                continue
            value = worst(numbers, low, high)
            missed = (low is not None and value < low) or (high is not None and value > high)
            misses += missed
            cells.append(f"{value:.4g}" + (" (missed)" if missed else ""))
        lines.append(f"| {name} | {limit.strip()} | " + " | ".join(cells) + " |")
    return lines, misses, failures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="one subfolder a run, each with spec/BENCH/RUN/run.log")
    parser.add_argument("--limits", nargs="+", required=True)
    parser.add_argument("--corners", nargs="+", required=True)
    args = parser.parse_args(argv)
    try:
        bounds = limits(args.limits)
        runs = {}
        for corner in args.corners:
            merged, failed = {}, set()
            runs_here = sorted(entry for entry in os.listdir(args.folder)
                               if entry == corner or entry.startswith(corner + "-"))
            if not runs_here:
                raise CrossingError(f"no run for corner {corner} in {args.folder}")
            for entry in runs_here:
                found, broken = figures(os.path.join(args.folder, entry))
                failed |= broken
                for name, numbers in found.items():
                    merged.setdefault(name, []).extend(numbers)
            runs[corner] = (merged, failed)
        lines, misses, failures = table(runs, bounds)
    except (CrossingError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    print(f"crossings: {misses} row and corner pairs missed, {failures} without a value from a failed run",
          file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
