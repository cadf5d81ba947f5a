#!/usr/bin/env python3
"""Datasheet table of every specification and project row from signoff's spec/values.csv."""

import argparse
import csv
import math
import os
import sys
import tomllib


class TableError(Exception):
    pass


HEADER = ["row", "where", "value", "unit", "netlist"]
LAYOUT_FIGURES = ("area_um2", "width_um", "height_um")
SOURCES = {"schematic": "schematic", "layout": "extracted core", "model": "model", "configured": ""}

# benches whose figures come from the model or the logic, whatever netlist signoff names
BENCH_SOURCES = {
    "model": "model against the schematic",
    "model_prbs15": "model",
    "seq": "model and RTL in Icarus",
    "seq_flow": "RTL through the OpenROAD flow",
}


def configuration(path):
    """Name, corners and [[spec]] rows of a configuration and the file it includes."""
    if not os.path.isfile(path):
        raise TableError(f"no configuration {path}")
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    specs = []
    corners = [corner["name"] for corner in data.get("corner", [])]
    included = data.get("include")
    if included:
        if not os.path.isfile(included):
            raise TableError(f"{path}: no included file {included}")
        with open(included, "rb") as handle:
            locked = tomllib.load(handle)
        specs.extend(locked.get("spec", []))
        corners = corners or [corner["name"] for corner in locked.get("corner", [])]
    specs.extend(data.get("spec", []))
    if not specs:
        raise TableError(f"{path}: no [[spec]] rows")
    if not corners:
        raise TableError(f"{path}: no corners")
    name = os.path.splitext(os.path.basename(path))[0]
    return name, corners, specs


def read_values(path, specs, corners):
    """Row name to a list of (where, value, netlist), checked against the rows and their units."""
    if not os.path.isfile(path):
        raise TableError(f"no values file {path}")
    units = {spec["name"]: spec.get("unit", "") for spec in specs}
    drawn = {spec["name"] for spec in specs if spec["figure"].split(".")[-1] in LAYOUT_FIGURES}
    values = {}
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != HEADER:
        raise TableError(f"{path}:1: expected the header {','.join(HEADER)}")
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(HEADER):
            raise TableError(f"{path}:{number}: expected {len(HEADER)} fields, got {fields!r}")
        row, where, text, unit, netlist = fields
        if row not in units:
            raise TableError(f"{path}:{number}: no [[spec]] row named {row!r}")
        try:
            value = float(text)
        except ValueError:
            raise TableError(f"{path}:{number}: not a number: {text!r}") from None
        if not math.isfinite(value):
            raise TableError(f"{path}:{number}: not finite: {text!r}")
        if unit != units[row]:
            raise TableError(f"{path}:{number}: unit {unit!r}, the row's is {units[row]!r}")
        if netlist not in SOURCES:
            raise TableError(f"{path}:{number}: unknown netlist {netlist!r}")
        corner = where.split()[0] if where.split() else ""
        if corner not in corners and row not in drawn:
            raise TableError(f"{path}:{number}: unknown corner in {where!r}")
        values.setdefault(row, []).append((where, value, netlist))
    return values


def pending_reasons(path):
    """Item to reason from the pending list, one item and its reason a line."""
    if not os.path.isfile(path):
        raise TableError(f"no pending list {path}")
    reasons = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            fields = line.split(None, 1)
            if len(fields) != 2:
                raise TableError(f"{path}:{number}: an item without a reason")
            reasons[fields[0]] = fields[1].strip()
    return reasons


def bench_reason(reasons, bench):
    """The reason of a pending item that names the bench, for rows without an item of their own."""
    for item, reason in reasons.items():
        if item == bench or bench in reason.replace(",", " ").split():
            return reason
    return None


def margin(value, low, high):
    """Distance to the nearer limit, relative to that limit where it is not zero."""
    best = None
    for bound, distance in ((low, None if low is None else value - low),
                            (high, None if high is None else high - value)):
        if bound is None:
            continue
        relative = distance / abs(bound) if bound else None
        if best is None or distance < best[0]:
            best = (distance, relative)
    return best


def worst(entries, low, high):
    """The entry nearest its limit or past it. Without a limit there is none."""
    if low is None and high is None:
        return None
    return min(entries, key=lambda entry: margin(entry[1], low, high)[0])


def number(value):
    if value == 0:
        return "0"
    if abs(value) >= 1000:
        return f"{value:.0f}"
    return f"{value:#.4g}".rstrip(".")


def limit_text(low, high, unit):
    unit = f" {unit}" if unit else ""
    if low is not None and high is not None:
        return f"{low:g} to {high:g}{unit}"
    if low is not None:
        return f"at least {low:g}{unit}"
    if high is not None:
        return f"at most {high:g}{unit}"
    return "none"


def row_cells(config, spec, entries, reasons, elsewhere):
    name, low, high = spec["name"], spec.get("min"), spec.get("max")
    unit = spec.get("unit", "")
    stretch = spec.get("stretch", False)
    label = f"{name} (stretch)" if stretch else name
    if not entries:
        bench = spec["figure"].split(".")[0]
        reason = reasons.get(f"{config}:spec:{name}")
        if reason is None:
            reason = bench_reason(reasons, bench)
        if reason is None and name in elsewhere:
            reason = f"measured in the {elsewhere[name]} configuration"
        if reason is None:
            reason = "no value and not in the pending list"
        source = BENCH_SOURCES.get(bench, "")
        return [label, limit_text(low, high, unit), "", "", "", unit, f"pending: {reason}", source, bench]

    numbers = [entry[1] for entry in entries]
    # a drawn figure such as the area has no corner
    typical = sorted(entry[1] for entry in entries
                     if entry[0].split()[0] == "tt" or spec["figure"].split(".")[-1] in LAYOUT_FIGURES)
    if not typical:
        typical_text = ""
    elif typical[0] == typical[-1]:
        typical_text = number(typical[0])
    else:
        typical_text = f"{number(typical[0])} to {number(typical[-1])}"
    bench = spec["figure"].split(".")[0]
    sources = [BENCH_SOURCES[bench]] if bench in BENCH_SOURCES else sorted({SOURCES[entry[2]] for entry in entries})
    if not all(sources):
        raise TableError(f"{name}: no source for the netlist of bench {bench}")

    chosen = worst(entries, low, high)
    if chosen is None:
        state = "printed"
        places = list(dict.fromkeys(entry[0] for entry in entries))
        run = f"{bench}, {' and '.join(places)}" if len(places) <= 2 else bench
    else:
        distance, relative = margin(chosen[1], low, high)
        if relative is None and distance == 0:
            state = "met at the limit of 0"
        elif relative is None:
            state = f"{number(distance)} {unit}".strip()
        else:
            state = f"{100 * relative:.3g} %"
        if distance < 0:
            state += ", not met"
        if stretch:
            state += ", stretch"
        run = f"{bench}, {chosen[0]}"
    return [label, limit_text(low, high, unit), number(min(numbers)), typical_text,
            number(max(numbers)), unit, state, ", ".join(sources), run]


def table(folder, configs, pending, label):
    reasons = pending_reasons(pending)
    loaded = []
    for path in configs:
        name, corners, specs = configuration(path)
        values = read_values(os.path.join(folder, name, "spec", "values.csv"), specs, corners)
        loaded.append((name, specs, values))

    body = []
    for name, specs, values in loaded:
        elsewhere = {row: other for other, _, found in loaded if other != name for row in found}
        for spec in specs:
            body.append(row_cells(name, spec, values.get(spec["name"], []), reasons, elsewhere))

    heading = ["Row", "Limit", "Min", "Typical (tt)", "Max", "Unit", "Margin at the worst corner",
               "Source", "Run (bench, worst corner)"]
    lines = [f".. generated by tools/datasheet_table.py from the signoff values of {label}, not edited by hand",
             "",
             ".. list-table::",
             "   :header-rows: 1",
             "",
             ]
    for cells in [heading] + body:
        # a lone % would read as a section underline
        cells = [f"\\{cell}" if cell and not any(ch.isalnum() for ch in cell) else cell for cell in cells]
        lines.append(f"   * - {cells[0]}")
        lines.extend(f"     - {cell}" if cell else "     -" for cell in cells[1:])
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default="build/signoff",
                        help="signoff's output folder, with CONFIG/spec/values.csv for each configuration")
    parser.add_argument("--config", nargs="+",
                        default=["signoff/cadlightfront.toml", "signoff/core.toml"])
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--run", default="make check", help="the run that wrote the values, for the first line")
    parser.add_argument("--out")
    args = parser.parse_args(argv)
    try:
        text = table(args.folder, args.config, args.pending, args.run)
    except (TableError, OSError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    if args.out:
        with open(args.out, "w") as handle:
            handle.write(text)
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
