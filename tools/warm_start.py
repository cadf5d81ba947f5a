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


def matches(path, pattern, what):
    """Every match of pattern at the start of a line of path; none at all is an error."""
    with open(path) as handle:
        found = [match for match in (re.match(pattern, line.strip()) for line in handle) if match]
    if not found:
        raise ValueError(f"no {what} in {path}")
    return found


def nodesets(path):
    values = []
    for match in matches(path, r"\.ic\s+(v\(\S+\))\s*=\s*(\S+)\s*$", "node values"):
        if not math.isfinite(float(match.group(2))):
            raise ValueError(f"{match.group(1)} is {match.group(2)} in {path}")
        values.append(f".nodeset {match.group(1)}={match.group(2)}")
    return values


def temperature(lines):
    for line in lines:
        match = re.match(r"\.temp\s+(\S+)", line.strip(), re.I)
        if match:
            return float(match.group(1))
    return 27.0


def bipolars(path):
    return [match.group(1).lower()
            for match in matches(path, r"\d+\s*:\s*(q\S*)\s", "bipolar devices")]


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("values", help="node values written by wrnodev")
    parser.add_argument("elements", help="output of listing e")
    parser.add_argument("out")
    parser.add_argument("--off-from", type=float, default=None, metavar="CELSIUS",
                        help="set the npn13G2 off only at this temperature and above")
    args = parser.parse_args(argv)
    try:
        deck = netlist(args.deck)
        lines = deck + [".option copynodesets"] + nodesets(args.values)
        lines += [".control", "set warm_start"]
        off = bipolars(args.elements)
        if args.off_from is not None and temperature(deck) < args.off_from:
            off = []
        lines += [f"alter @{name}[off] = 1" for name in off]
        lines += [".endc", ".end"]
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    with open(args.out, "w") as out:
        out.write("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
