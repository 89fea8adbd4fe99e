#!/usr/bin/env python3
"""INL of the real-number model from its sweeps of start-to-stop intervals."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

KIND = re.compile(r"^(coarse|fine\d+)$")


class SweepError(RuntimeError):
    pass


def read_sweep(path):
    """Points of one sweep file as (kind, interval in ps, code), in file order."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: no such file")
    points = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        fields = text.split()
        if len(fields) != 3 or not KIND.match(fields[0]):
            raise SweepError(f"{path}:{number}: expected 'kind interval_ps code', read '{line}'")
        try:
            interval = float(fields[1])
            code = int(fields[2])
        except ValueError as error:
            raise SweepError(f"{path}:{number}: {error}") from None
        if not np.isfinite(interval) or code < 0:
            raise SweepError(f"{path}:{number}: bad interval or code")
        points.append((fields[0], interval, code))
    if not points:
        raise SweepError(f"{path}: no points")
    return points


def transitions(points):
    """Transition level of every code step inside the fine windows, as {code: interval}.

    Within a window the points are taken in interval order, and the level of code k is the
    middle of the first pair of neighbours that steps from below k to k or above.
    """
    levels = {}
    windows = sorted({kind for kind, _, _ in points if kind != "coarse"})
    if not windows:
        raise SweepError("no fine window")
    for window in windows:
        inside = sorted((interval, code) for kind, interval, code in points if kind == window)
        found = 0
        for (low, low_code), (high, high_code) in zip(inside, inside[1:]):
            for level in range(low_code + 1, high_code + 1):
                if level not in levels:
                    levels[level] = (low + high) / 2
                    found += 1
        if found == 0:
            raise SweepError(f"window {window} has no code step")
    if len(levels) < 2:
        raise SweepError("fewer than two transitions")
    return levels


def inl(points):
    """Worst INL in LSB, with the fitted LSB and offset in ps.

    A straight line is fitted by least squares to the transition levels of the fine windows.
    The INL is the largest distance of a transition level from the line, in LSB of the line,
    or the larger distance by which a point's code misses the line, for points anywhere in
    the sweep. A point reading code 0 only says that it is at or below the first code.
    """
    levels = transitions(points)
    codes = np.array(sorted(levels), dtype=float)
    times = np.array([levels[int(code)] for code in codes])
    lsb, offset = np.polyfit(codes, times, 1)
    if not lsb > 0:
        raise SweepError("the codes do not rise with the interval")
    worst = float(np.max(np.abs(times - (offset + lsb * codes)) / lsb))

    for _, interval, code in points:
        position = (interval - offset) / lsb
        miss = position - (code + 1)
        if code > 0:
            miss = max(miss, code - position)
        worst = max(worst, miss)
    return worst, lsb, offset


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("nominal", help="sweep of the parameter file's circuit")
    parser.add_argument("--mismatch", nargs="*", default=[], help="sweeps with drawn sampler offsets")
    parser.add_argument("--samples", type=int, required=True, help="number of mismatch sweeps expected")
    arguments = parser.parse_args()

    try:
        if arguments.samples < 1:
            raise SweepError("at least one mismatch sample is needed")
        if len(arguments.mismatch) != arguments.samples:
            raise SweepError(f"{len(arguments.mismatch)} mismatch sweeps for {arguments.samples} samples")
        nominal, lsb, offset = inl(read_sweep(arguments.nominal))
        print(f"nominal: fitted LSB {lsb:.4f} ps, offset {offset:.2f} ps, INL {nominal:.4f} LSB")
        worst = 0.0
        for path in arguments.mismatch:
            value, lsb, _ = inl(read_sweep(path))
            print(f"{Path(path).stem}: fitted LSB {lsb:.4f} ps, INL {value:.4f} LSB")
            worst = max(worst, value)
    except SweepError as error:
        sys.exit(f"inl: {error}")

    print(f"inl_lsb = {nominal:.4f}")
    print(f"inl_mismatch_lsb = {worst:.4f}")


if __name__ == "__main__":
    main()
