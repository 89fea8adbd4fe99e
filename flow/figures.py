#!/usr/bin/env python3
"""Flow figures of the routed logic."""

import argparse
import math
import re
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
CORNERS = ("slow", "fast")


class ReportError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text(errors="replace")


def route_violations(log):
    """Violations left by the last pass of the detailed router."""
    passes = list(re.finditer(rf"\[INFO DRT-0199\]\s+Number of violations = ({NUMBER})\.", log))
    if not passes:
        raise ReportError("the route log holds no count of violations")
    if not re.search(r"\[INFO DRT-0198\] Complete detail routing\.", log[passes[-1].end():]):
        raise ReportError("the route log does not finish its last detailed route")
    return int(passes[-1][1])


def drc_entries(report):
    """Violations listed in the router's DRC report."""
    return len(re.findall(r"(?m)^\s*violation type:", report))


def antenna_violations(log):
    """Nets that break the antenna rule, from check_antennas."""
    nets = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", log)
    if len(nets) != 1:
        raise ReportError(f"expected one antenna net count, found {len(nets)}")
    return int(nets[0])


def section(report, name):
    match = re.search(rf"(?ms)^{name} begin\n(.*?)^{name} end$", report)
    if not match:
        raise ReportError(f"the report has no whole {name} section")
    return match[1]


def unconstrained_endpoints(report):
    """Endpoints with no constraint and register clock pins with no clock, from check_setup."""
    lines = [line for line in section(report, "check_setup").split("\n") if line.strip()]
    counted = {"unconstrained endpoint": 0, "unclocked register/latch pin": 0}
    index = 0
    while index < len(lines):
        header = re.fullmatch(r"Warning: There (?:is|are) (\d+) (.+?)s?\.", lines[index])
        if not header:
            raise ReportError(f"check_setup line not understood: {lines[index]!r}")
        count, kind = int(header[1]), header[2]
        names = lines[index + 1:index + 1 + count]
        if len(names) != count or not all(name.startswith(" ") for name in names):
            raise ReportError(f"check_setup lists fewer than {count} of its {kind}s")
        if kind not in counted:
            raise ReportError(f"check_setup reports {count} {kind}(s)")
        counted[kind] += count
        index += 1 + count
    return sum(counted.values())


def check_annotation(report):
    """Fail where a driver other than a clock tree's dummy load has no extracted wiring."""
    whole = re.search(r"(?m)^Found (\d+) unannotated drivers\.\n((?:\s+\S+\n)*)", report)
    partial = re.search(r"(?m)^Found (\d+) partially unannotated drivers\.", report)
    if not whole or not partial:
        raise ReportError("the report has no parasitic annotation counts")
    drivers = whole[2].split()
    if len(drivers) != int(whole[1]):
        raise ReportError("the parasitic annotation list does not match its count")
    missing = [driver for driver in drivers if not re.fullmatch(r"clkload\d+/\w+", driver)]
    if missing or int(partial[1]):
        raise ReportError(f"drivers without extracted wiring: {missing[:5]}, {partial[1]} partly")


def worst_slacks(report):
    """Worst setup and hold slack in ns, recovery and removal included."""
    slacks = []
    for side in ("max", "min"):
        found = re.findall(rf"(?m)^worst slack {side} (\S+)$", report)
        if len(found) != 1 or not re.fullmatch(NUMBER, found[0]):
            raise ReportError(f"expected one worst {side} slack, found {found}")
        value = float(found[0])
        if not math.isfinite(value) or abs(value) > 1e6:
            raise ReportError(f"worst {side} slack {value} times no path")
        slacks.append(value)
    return tuple(slacks)


def total_power_w(report):
    if not re.search(r"(?m)^\s+Power\s+Power\s+Power\s+Power \(Watts\)$", report):
        raise ReportError("the power report's unit line is missing")
    row = r"\s+".join([f"({NUMBER})"] * 4)
    totals = re.findall(rf"(?m)^Total\s+{row}\s+100\.0%$", report)
    if len(totals) != 1:
        raise ReportError(f"expected one total power line, found {len(totals)}")
    internal, switching, leakage, total = map(float, totals[0])
    if not math.isclose(internal + switching + leakage, total, rel_tol=2e-3, abs_tol=1e-9):
        raise ReportError("the power report's total is not the sum of its parts")
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--logs", required=True, help="the flow's log folder")
    parser.add_argument("--drc", required=True, help="the router's DRC report")
    parser.add_argument("--reports", required=True, help="the folder of report.tcl's reports")
    args = parser.parse_args(argv)
    reports = Path(args.reports)

    # violations
    routed = route_violations(read(Path(args.logs) / "5_2_route.log"))
    listed = drc_entries(read(args.drc))
    if listed != routed:
        raise ReportError(f"the route log counts {routed} violations, the DRC report lists {listed}")
    antennas = antenna_violations(read(reports / "extract.log"))
    print(f"flow: {routed} detailed-route and {antennas} antenna violations")

    # slack and constraints at each corner
    slacks = {}
    unconstrained = 0
    for corner in CORNERS:
        report = read(reports / f"timing_{corner}.rpt")
        check_annotation(report)
        setup, hold = worst_slacks(report)
        slacks[corner] = min(setup, hold)
        unconstrained = max(unconstrained, unconstrained_endpoints(report))
        print(f"flow: {corner} corner, worst setup {setup:.4f} ns and hold {hold:.4f} ns")

    # conversion power, an estimate from the typical library
    power = total_power_w(read(reports / "power.rpt"))

    print(f"violations = {routed + antennas}")
    for corner in CORNERS:
        print(f"slack_{corner}_ns = {slacks[corner]:.4f}")
    print(f"unconstrained_endpoints = {unconstrained}")
    print(f"logic_power_mw = {power * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except ReportError as error:
        print(f"flow figures: {error}", file=sys.stderr)
        sys.exit(1)
