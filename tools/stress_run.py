#!/usr/bin/env python3
"""Runs the stress parts side by side at one corner and prints the worst device voltages."""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import stress  # noqa: E402
from netlist import NetlistError  # noqa: E402

STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
FAILED = re.compile(r"^\s*error\b|timestep too small|simulation\(s\) aborted", re.IGNORECASE)


class RunError(Exception):
    pass


def part_name(deck):
    name = os.path.splitext(os.path.basename(deck))[0]
    return name[len("stress_"):] if name.startswith("stress_") else name


def expand(path, root, seen=None):
    """Lines of a project deck with its project includes inlined."""
    seen = set() if seen is None else seen
    path = os.path.abspath(path)
    if path in seen:
        return []
    seen.add(path)
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise RunError(f"cannot read {path}: {error}") from None
    result = []
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".include":
            name = line.split(None, 1)[1].strip().strip("'\"")
            for base in (os.path.dirname(path), root):
                candidate = os.path.join(base, name)
                if os.path.isfile(candidate):
                    result.extend(expand(candidate, root, seen))
                    break
            else:
                raise RunError(f"{path}: include {name} not found")
        else:
            result.append(line)
    return result


def link_root_files(lines, root, folder):
    """d_cosim takes its file as a string that ngspice may fold to lower case, so
    each $ROOT path becomes a short link in the run folder, as signoff's decks do."""
    def replace(match):
        target = os.path.join(root, match.group(1))
        if not os.path.exists(target):
            raise RunError(f"{target} is missing; run make build first")
        link = os.path.join(folder, "cosim_" + os.path.basename(target))
        if os.path.lexists(link):
            os.remove(link)
        os.symlink(target, link)
        return "./" + os.path.basename(link)
    return [re.sub(r"\$ROOT/([^\"\s\]]+)", replace, line) for line in lines]


def compose(deck, folder, root, header, cells, kit):
    """Writes PART.sp: the part's title, the corner's header and cells, the kit's
    standard cells, the part itself, and a save list of every stress terminal."""
    lines = link_root_files(expand(deck, root), root, folder)
    if not lines or not lines[0].strip():
        raise RunError(f"{deck} has no title line")
    body = [lines[0], f".include {header}", f".include {cells}", f".include {kit}"] + lines[1:]
    target = os.path.join(folder, part_name(deck) + ".sp")
    with open(target, "w") as handle:
        handle.write("\n".join(body) + "\n")

    nets = stress.terminal_nets(target)
    if not nets:
        raise RunError(f"{target}: no npn13G2 or thin-oxide terminal to save")
    save = [".save time"] + ["+ " + " ".join(f"v({net})" for net in nets[start:start + 8])
                             for start in range(0, len(nets), 8)]
    control = next((index for index, line in enumerate(body)
                    if line.strip().lower() == ".control"), None)
    if control is None:
        raise RunError(f"{deck} has no .control block")
    body[control:control] = save
    with open(target, "w") as handle:
        handle.write("\n".join(body) + "\n")
    return target


def ngspice(deck, folder):
    """ngspice on one deck in folder, its log beside it; RunError on an error line or exit status."""
    log = os.path.splitext(deck)[0] + ".log"
    with open(log, "w") as handle:
        code = subprocess.run(["ngspice", "-b", os.path.basename(deck)], cwd=folder,
                              stdout=handle, stderr=subprocess.STDOUT).returncode
    with open(log, errors="replace") as handle:
        errors = [line.strip() for line in handle if FAILED.search(line)]
    if code != 0 or errors:
        raise RunError(f"{errors[0] if errors else f'exit status {code}'}, see {log}")


def run_part(deck, folder):
    """ngspice on one part; None on success, else the reason."""
    try:
        ngspice(deck, folder)
    except RunError as error:
        return str(error)
    return None


def simulate(decks, folder, jobs):
    """Every part, at most jobs at a time; the names of the parts that failed."""
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        reasons = list(pool.map(lambda deck: run_part(deck, folder), decks))
    failed = []
    for deck, reason in zip(decks, reasons):
        if reason:
            failed.append(part_name(deck))
            print(f"stress: {part_name(deck)} failed ({reason})", file=sys.stderr)
    return failed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("decks", nargs="+", help="one plain ngspice deck a part")
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("STRESS_JOBS", "0")),
                        help="parts run at once (default: STRESS_JOBS, else all)")
    args = parser.parse_args(argv)
    root = os.getcwd()
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        cells = os.environ["SIGNOFF_NETLIST"]
        kit = os.path.join(os.environ["PDK_ROOT"], STDCELLS)
    except KeyError as missing:
        print(f"stress: {missing.args[0]} is not set", file=sys.stderr)
        return 1
    names = [part_name(deck) for deck in args.decks]
    if len(set(names)) != len(names):
        print("stress: two parts share a name", file=sys.stderr)
        return 1
    try:
        if not os.path.isfile(kit):
            raise RunError(f"no standard cells at {kit}")
        decks = [compose(deck, folder, root, header, cells, kit) for deck in args.decks]
    except (RunError, NetlistError, stress.StressError) as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    failed = simulate(decks, folder, args.jobs or len(decks))
    if failed:
        return 1
    return stress.main([folder] + [argument for name in names for argument in ("--part", name)])


if __name__ == "__main__":
    sys.exit(main())
