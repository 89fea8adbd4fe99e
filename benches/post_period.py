#!/usr/bin/env python3
"""Ring period of each shot, or its drift within one long shot, from a whole-converter run."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tools import measure  # noqa: E402

WINDOW = 50
GAP = 2e-9


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("figure", choices=["shots", "drift"])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD") or 0))
    args = parser.parse_args()
    if not args.vdd > 0:
        raise measure.MeasureError("no supply given (SIGNOFF_VDD or --vdd)")
    data = measure.read_wrdata(Path(args.dir) / "period.txt")
    for name in ["time", "v(xcore.p3)", "v(xcore.n3)", "v(s_live0)", "v(s_live1)", "v(s_live2)", "v(s_live3)", "v(valid)"]:
        if name not in data:
            raise measure.MeasureError(f"period.txt lacks {name}")

    # split the stage-3 crossings into shots
    time = data["time"]
    rises = measure.crossings(time, data["v(xcore.p3)"] - data["v(xcore.n3)"])
    shots = measure.split_bursts(rises, GAP)
    valids = measure.crossings(time, data["v(valid)"], args.vdd / 2)
    print(f"found {len(shots)} shots and {len(valids)} codes")
    expected = 3 if args.figure == "shots" else 1
    if len(shots) != expected or len(valids) != len(shots):
        raise measure.MeasureError(f"the bench runs {expected} shot(s) and each must give a code")

    # drift of the one long shot
    if args.figure == "drift":
        windows = measure.window_periods(shots[0], WINDOW)
        print("windows in ps: " + " ".join(f"{period * 1e12:.3f}" for period in windows))
        print(f"period_ps = {windows[0] * 1e12:.4f}")
        print(f"drift_pct = {measure.worst_drift_pct(windows):.5f}")
        return

    # read each shot's prescaler states just before its first crossing
    states = []
    firsts = []
    for number, shot in enumerate(shots, start=1):
        before = shot[0] - 0.5e-9
        state = "".join(str(int(np.interp(before, time, data[f"v(s_live{bit})"]) > args.vdd / 2)) for bit in range(4))
        first = measure.window_periods(shot, WINDOW)[0]
        states.append(state)
        firsts.append(first)
        print(f"shot {number}: {len(shot)} rising crossings, states {state} at start, "
              f"first {WINDOW} periods {first * 1e12:.4f} ps")

    # compare shots from different states
    distinct = len(set(states))
    print(f"start_states = {distinct}")
    difference = measure.worst_pair_difference_pct(firsts, states)
    print(f"shot_difference_pct = {difference:.5f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"post_period: {error}", file=sys.stderr)
        sys.exit(1)
