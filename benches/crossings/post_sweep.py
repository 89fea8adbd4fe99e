#!/usr/bin/env python3
"""Codes of the stop sweep, their worst step and the steps that go down."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from tools import measure  # noqa: E402


def step_figures(codes):
    """Largest step between successive codes, in LSB, and the count of steps that go down."""
    codes = np.asarray(codes, dtype=int)
    if codes.size < 2:
        raise measure.MeasureError("need two codes at least")
    steps = np.diff(codes)
    return int(np.max(np.abs(steps))), int(np.count_nonzero(steps < 0))


def sweep_figures(folder, vdd, shots, step):
    """Read the sweep's codes and LSB from a run folder and return its figures."""
    folder = Path(folder)
    lsb = measure.read_printed(folder / "run.log", "lsb_ps") * 1e-12
    readings = measure.read_codes(measure.read_wrdata(folder / "outputs.txt"), vdd)
    codes = [code for _, code, _ in readings]
    print(f"read {len(readings)} codes for {shots} shots, LSB {lsb * 1e12:.3f} ps")
    print("codes: " + " ".join(str(code) for code in codes))
    if len(readings) != shots:
        raise measure.MeasureError(f"{len(readings)} codes for {shots} shots")
    overflowed = [index for index, (_, _, overflow) in enumerate(readings) if overflow]
    if overflowed:
        raise measure.MeasureError(f"shots {overflowed} overflowed")
    worst, down = step_figures(codes)
    return {
        "worst_step_lsb": worst,
        "nonmonotonic_steps": down,
        "code_span_lsb": codes[-1] - codes[0],
        "sweep_span_lsb": (shots - 1) * step / lsb,
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--shots", type=int, required=True)
    parser.add_argument("--step", type=float, required=True, help="stop step between shots in s")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD") or 0))
    args = parser.parse_args()
    if not args.vdd > 0:
        raise measure.MeasureError("no supply given (SIGNOFF_VDD or --vdd)")

    # figures of the sweep
    figures = sweep_figures(args.dir, args.vdd, args.shots, args.step)
    print(f"worst_step_lsb = {figures['worst_step_lsb']}")
    print(f"nonmonotonic_steps = {figures['nonmonotonic_steps']}")
    print(f"code_span_lsb = {figures['code_span_lsb']}")
    print(f"sweep_span_lsb = {figures['sweep_span_lsb']:.3f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"post_sweep: {error}", file=sys.stderr)
        sys.exit(1)
