#!/usr/bin/env python3
"""Codes of the close-stop shots against the reference shot."""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tools import measure  # noqa: E402

TOLERANCE_LSB = 1.5


def shot_fault(readings, expected):
    """What is wrong with one shot's readings, or None."""
    if not readings:
        return "no code"
    if len(readings) > 1:
        return f"{len(readings)} codes"
    _, code, overflow = readings[0]
    if overflow:
        return "overflow"
    if abs(code - expected) > TOLERANCE_LSB:
        return f"{code - expected:+.2f} LSB off"
    return None


def judge_shots(matched, strays, reference, close, after, lsb):
    """Figures and one row per shot, from the readings matched to each shot in deck order.

    The shots are the reference, then the close ones, then the normal ones after them.
    """
    intervals = [reference] + list(close) + list(after)
    if len(matched) != len(intervals):
        raise measure.MeasureError(f"{len(matched)} shots read for {len(intervals)} intervals")
    if not lsb > 0:
        raise measure.MeasureError("lsb must be positive")

    # offset from the reference shot
    if len(matched[0]) != 1:
        raise measure.MeasureError(f"the reference shot gave {len(matched[0])} codes")
    if matched[0][0][2]:
        raise measure.MeasureError("the reference shot overflowed")
    offset = matched[0][0][1] - reference / lsb

    # each later shot against the offset plus its interval
    rows = []
    for index, (interval, readings) in enumerate(zip(intervals, matched)):
        expected = max(0.0, offset + interval / lsb)
        row = {"interval": interval, "expected": expected, "code": None, "valid": None, "fault": None,
               "codes": len(readings), "close": 0 < index <= len(close)}
        if len(readings) == 1:
            row["valid"], row["code"] = readings[0][0], readings[0][1]
        if index > 0:
            row["fault"] = shot_fault(readings, expected)
        rows.append(row)

    # falls among the right close codes
    highest = None
    for row in sorted((row for row in rows if row["close"]), key=lambda row: row["interval"]):
        if row["fault"]:
            continue
        if highest is not None and row["code"] < highest:
            row["fault"] = f"below the earlier code {highest}"
        highest = row["code"] if highest is None else max(highest, row["code"])

    missing = sum(1 for row in rows[1:] if row["codes"] == 0)
    wrong = sum(1 for row in rows[1:] if row["fault"]) + len(strays)
    figures = {"wrong_codes": wrong, "missing_codes": missing, "stray_codes": len(strays), "offset_lsb": offset}
    return figures, rows


def close_figures(folder, vdd, reference, close, after, window):
    """Read a run folder and judge its shots."""
    folder = Path(folder)
    lsb = measure.read_printed(folder / "run.log", "lsb_ps") * 1e-12
    data = measure.read_wrdata(folder / "outputs.txt")
    if "v(stop)" not in data:
        raise measure.MeasureError("outputs lack v(stop)")
    readings = measure.read_codes(data, vdd)
    stops = measure.crossings(data["time"], data["v(stop)"], vdd / 2, "rise")
    count = 1 + len(close) + len(after)
    print(f"read {len(readings)} codes and {len(stops)} stops for {count} shots, LSB {lsb * 1e12:.3f} ps")
    if len(stops) != count:
        raise measure.MeasureError(f"{len(stops)} stops in the outputs for {count} shots")
    matched, strays = measure.match_codes(readings, stops, window)
    for edge, code, overflow in strays:
        print(f"code {code} at {edge * 1e9:.2f} ns follows no stop, overflow {int(overflow)}")
    return judge_shots(matched, strays, reference, close, after, lsb)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--reference", type=float, required=True, help="interval of the first shot in s")
    parser.add_argument("--close", type=float, nargs="+", required=True, help="intervals of the close shots in s")
    parser.add_argument("--after", type=float, nargs="+", required=True, help="intervals of the last shots in s")
    parser.add_argument("--window", type=float, default=60e-9, help="latest valid after its stop in s")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD") or 0))
    args = parser.parse_args()
    if not args.vdd > 0:
        raise measure.MeasureError("no supply given (SIGNOFF_VDD or --vdd)")

    # shots and figures
    figures, rows = close_figures(args.dir, args.vdd, args.reference, args.close, args.after, args.window)
    for row in rows:
        code = "none" if row["code"] is None else str(row["code"])
        valid = "" if row["valid"] is None else f", valid at {row['valid'] * 1e9:.2f} ns"
        verdict = f", wrong: {row['fault']}" if row["fault"] else ""
        print(f"shot of {row['interval'] * 1e9:.3f} ns: code {code}, expected {row['expected']:.2f}{valid}{verdict}")
    print(f"offset_lsb = {figures['offset_lsb']:.3f}")
    print(f"missing_codes = {figures['missing_codes']}")
    print(f"stray_codes = {figures['stray_codes']}")
    print(f"wrong_codes = {figures['wrong_codes']}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"post_close: {error}", file=sys.stderr)
        sys.exit(1)
