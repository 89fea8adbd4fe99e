#!/usr/bin/env python3
"""Table of the range-crossing figures from a signoff sim folder."""

import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from tools import bench_times  # noqa: E402


class SummaryError(RuntimeError):
    pass


def read_values(path):
    """Figures by row and corner from signoff's values.csv."""
    path = Path(path)
    if not path.is_file():
        raise SummaryError(f"{path}: no such file")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise SummaryError(f"{path}: no row, where and value columns")
        values = {}
        for record in reader:
            values[(record["row"], record["where"])] = record["value"]
    return values


def read_statuses(path, abouts):
    """signoff's status of each row, found by the row's about text in table.md."""
    path = Path(path)
    if not path.is_file():
        raise SummaryError(f"{path}: no such file")
    statuses = {}
    for line in path.read_text().splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) >= 2 and cells[0] in abouts:
            statuses[abouts[cells[0]]] = cells[-1]
    return statuses


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']} to {row['max']}{unit}"
    if "max" in row:
        return f"at most {row['max']}{unit}"
    if "min" in row:
        return f"at least {row['min']}{unit}"
    raise SummaryError(f"row {row['name']} has no limit")


def cell_text(value):
    """A figure as printed, or what stands in its place, and whether it is a number."""
    if value is None or not value.strip():
        return "no value", False
    try:
        number = float(value)
    except ValueError:
        return value, False
    if not math.isfinite(number):
        return value, False
    return f"{number:.4g}", True


def merge_runs(specs, abouts):
    """Figures and statuses of several spec folders, each row's status from a folder with its figures."""
    values, statuses = {}, {}
    for spec in specs:
        run_values = read_values(Path(spec) / "values.csv")
        run_statuses = read_statuses(Path(spec) / "table.md", abouts)
        for key, value in run_values.items():
            if not value.strip():
                values.setdefault(key, value)
                continue
            if values.get(key, "").strip():
                raise SummaryError(f"{key[0]} at {key[1]} has figures in two spec folders")
            values[key] = value
            if key[0] in run_statuses:
                statuses[key[0]] = run_statuses[key[0]]
    return values, statuses


def summary(config, specs):
    """Markdown tables of the figures, the corners and the bench times, and the count of gaps."""
    if isinstance(specs, (str, Path)):
        specs = [specs]
    config = tomllib.loads(Path(config).read_text())
    corners = config.get("corner", [])
    rows = config.get("spec", [])
    if not corners or not rows:
        raise SummaryError("the configuration has no corners or no rows")
    names = [corner["name"] for corner in corners]
    values, statuses = merge_runs(specs, {row["about"]: row["name"] for row in rows})

    # figures by row and corner
    lines = ["| row | limit | " + " | ".join(names) + " | status |",
             "|---|---|" + "---|" * len(names) + "---|"]
    gaps = 0
    for row in rows:
        cells = []
        for name in names:
            if name not in row.get("corners", names):
                cells.append("")
                continue
            text, number = cell_text(values.get((row["name"], name)))
            gaps += not number
            cells.append(text)
        status = statuses.get(row["name"], "not in signoff's table")
        lines.append(f"| {row['name']} | {limit_text(row)} | " + " | ".join(cells) + f" | {status} |")

    # corners
    lines += ["", "| corner | process | supply | temperature | passives |", "|---|---|---|---|---|"]
    for corner in corners:
        passives = corner.get("res", "typical")
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} V | {corner['temp']} C | {passives} |")

    # run times
    lines += ["", "| bench | runs | CPU minutes | per run |", "|---|---|---|---|"]
    times = {}
    for spec in specs:
        for bench, (runs, seconds) in bench_times.bench_times(spec).items():
            old_runs, old_seconds = times.get(bench, (0, 0.0))
            times[bench] = (old_runs + runs, old_seconds + seconds)
    for bench, (runs, seconds) in times.items():
        lines.append(f"| {bench} | {runs} | {seconds / 60:.1f} | {seconds / 60 / runs:.2f} |")
    return "\n".join(lines) + "\n", gaps


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("config")
    parser.add_argument("spec", nargs="+", help="the spec folders of signoff sim runs")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    # write the tables, then fail on any figure that is missing
    print(f"summary: reading {', '.join(args.spec)}")
    text, gaps = summary(args.config, args.spec)
    heading = ("# Range crossings\n\nEach block's shortest bench at the crossings of the specification's "
               "ranges, run by `signoff sim` with the drawn ring and replica bias extracted and the "
               "other blocks as schematics. The status is signoff's own.\n\n")
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(heading + text)
    print(text, end="")
    print(f"summary: written to {args.out}")
    if gaps:
        raise SummaryError(f"{gaps} figures are missing")


if __name__ == "__main__":
    try:
        main()
    except (SummaryError, bench_times.TimesError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"summary: {error}", file=sys.stderr)
        sys.exit(1)
