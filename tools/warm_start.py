"""Deck that starts its operating point from a transient's node values."""
import argparse
import math
import re
import sys


def netlist(path):
    lines = []
    inside = False
    with open(path) as deck:
        for line in deck:
            word = line.strip().lower()
            if word.startswith(".control"):
                inside = True
            if not inside and word != ".end":
                lines.append(line.rstrip("\n"))
            if word.startswith(".endc"):
                inside = False
    if len(lines) < 2:
        raise ValueError(f"no netlist in {path}")
    return lines


def nodesets(path):
    values = []
    with open(path) as record:
        for line in record:
            match = re.match(r"\.ic\s+(v\(\S+\))\s*=\s*(\S+)\s*$", line.strip())
            if match:
                if not math.isfinite(float(match.group(2))):
                    raise ValueError(f"{match.group(1)} is {match.group(2)} in {path}")
                values.append(f".nodeset {match.group(1)}={match.group(2)}")
    if not values:
        raise ValueError(f"no node values in {path}")
    return values


def bipolars(path):
    names = []
    with open(path) as listing:
        for line in listing:
            match = re.match(r"\s*\d+\s*:\s*(q\S*)\s", line, re.IGNORECASE)
            if match:
                names.append(match.group(1).lower())
    if not names:
        raise ValueError(f"no bipolar devices in {path}")
    return names


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("values", help="node values written by wrnodev")
    parser.add_argument("elements", help="output of listing e")
    parser.add_argument("out")
    args = parser.parse_args(argv)
    try:
        lines = netlist(args.deck) + [".option copynodesets"] + nodesets(args.values)
        lines += [".control", "set warm_start"]
        lines += [f"alter @{name}[off] = 1" for name in bipolars(args.elements)]
        lines += [".endc", ".end"]
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    with open(args.out, "w") as out:
        out.write("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
