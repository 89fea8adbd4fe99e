#!/usr/bin/env python3
"""Read the converter's codes after a whole-converter run and print the figures."""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tools import measure  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=["error", "reading"])
    parser.add_argument("intervals", nargs="+", type=float, help="start-to-stop intervals in s, in shot order")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD") or 0))
    args = parser.parse_args()
    folder = Path(args.dir)

    # read the ring LSB and the codes
    if not args.vdd > 0:
        raise measure.MeasureError("no supply given (SIGNOFF_VDD or --vdd)")
    vdd = args.vdd
    lsb = measure.read_printed(folder / "run.log", "lsb_ps") * 1e-12
    shots = measure.read_codes(measure.read_wrdata(folder / "outputs.txt"), vdd)
    print(f"read {len(shots)} codes with an LSB of {lsb * 1e12:.3f} ps")
    for (edge, code, overflow), interval in zip(shots, args.intervals):
        print(f"shot of {interval * 1e9:.3f} ns: code {code}, overflow {int(overflow)}, valid at {edge * 1e9:.2f} ns")
    if len(shots) != len(args.intervals):
        raise measure.MeasureError(f"{len(shots)} codes for {len(args.intervals)} shots")
    if any(overflow for _, _, overflow in shots):
        raise measure.MeasureError("a shot overflowed")
    codes = [code for _, code, _ in shots]

    # figures
    if args.mode == "error":
        errors = measure.code_errors(codes, args.intervals, lsb)
        print("errors in LSB: " + " ".join(f"{error:+.2f}" for error in errors))
        print(f"offset_lsb = {codes[0] - args.intervals[0] / lsb:.3f}")
        print(f"error_lsb = {max(abs(error) for error in errors):.4f}")
    else:
        print(f"reading_ns = {codes[-1] * lsb * 1e9:.4f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"post_codes: {error}", file=sys.stderr)
        sys.exit(1)
