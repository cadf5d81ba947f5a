#!/usr/bin/env python3
"""Figures of the sequencer's flow: violations, worst slack and power-down current."""

import argparse
import math
import re
import sys
import xml.etree.ElementTree as ElementTree

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")


class FlowError(Exception):
    pass


def read_text(path):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from error


def route_violations(path):
    count = 0
    for line in read_text(path).splitlines():
        if line.startswith("violation type:"):
            count += 1
        elif line and not line.startswith(("\t", " ")):
            raise FlowError(f"{path}: unexpected line {line!r}")
    return count


def drc_violations(path):
    try:
        root = ElementTree.fromstring(read_text(path))
    except ElementTree.ParseError as error:
        raise FlowError(f"{path}: {error}") from error
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise FlowError(f"{path}: no KLayout report database")
    return sum(1 for item in items if item.tag == "item")


def report_values(path):
    values = {}
    for line in read_text(path).splitlines():
        match = re.fullmatch(r"(\w+)(?: (\w+))? = (\S+)", line.strip())
        if not match:
            continue
        name, corner, text = match.groups()
        try:
            value = float(text)
        except ValueError as error:
            raise FlowError(f"{path}: {line.strip()!r} is not a number") from error
        if not math.isfinite(value):
            raise FlowError(f"{path}: {line.strip()!r} is not finite")
        values[(name, corner)] = value
    return values


def need(values, name, corner, path):
    if (name, corner) not in values:
        label = f"{name} {corner}" if corner else name
        raise FlowError(f"{path}: no {label}")
    return values[(name, corner)]


def worst_slack(values, path):
    slacks = []
    for corner in CORNERS:
        for check in CHECKS:
            slack = need(values, f"{check}_slack_ns", corner, path)
            # OpenSTA gives an unconstrained check a slack of 1e30 s
            if abs(slack) > 1e3:
                raise FlowError(f"{path}: {check} at {corner} has no constrained path")
            slacks.append(slack)
    return min(slacks)


def liberty_voltage(path):
    match = re.search(r"^\s*nom_voltage\s*:\s*([0-9.]+)\s*;", read_text(path), re.MULTILINE)
    if not match:
        raise FlowError(f"{path}: no nom_voltage")
    return float(match.group(1))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--route", required=True, help="detailed router's DRC report")
    parser.add_argument("--drc", required=True, help="KLayout report without density rules")
    parser.add_argument("--density", required=True, help="KLayout report of the stock deck")
    parser.add_argument("--report", required=True, help="log of report.tcl")
    parser.add_argument("--liberty", required=True, help="Liberty of the power report's corner")
    args = parser.parse_args(argv)

    try:
        route = route_violations(args.route)
        drc = drc_violations(args.drc)
        with_density = drc_violations(args.density)
        values = report_values(args.report)
        antenna = need(values, "antenna_violations", None, args.report)
        slack = worst_slack(values, args.report)
        power = need(values, "total_w", "slow", args.report)
        current = power / liberty_voltage(args.liberty)
    except FlowError as error:
        print(f"seq_flow: {error}", file=sys.stderr)
        return 1

    print(f"router {route}, drc {drc}, antenna {antenna:.0f}, "
          f"and {with_density} with the deck's density rules, left to the chip's fill")
    print(f"violations = {route + drc + int(antenna)}")
    print(f"slack_ns = {slack:.4f}")
    print(f"ipd_seq_ua = {current * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
