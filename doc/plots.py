#!/usr/bin/env python3
"""Datasheet plots"""

import argparse
import csv
import io
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from tools import measure  # noqa: E402
import post_dnl  # noqa: E402

LIMITS = ROOT / "signoff" / "bodring.limits.toml"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
COLOURS = {"tt": "tab:green", "ss_cold": "tab:blue", "ss_hot": "tab:red", "ff_cold": "tab:purple"}
SHOT_LINE = re.compile(r"shot of (\S+) ns: code (\d+), overflow ([01]), valid at (\S+) ns$")

# fine_dnl runs of each mismatch row
DNL_ROWS = {"tt": "dnl", "ss_hot": "dnl_ss_hot"}

# A model run that writes this file, interval in s and code, is drawn over the transistor codes.
MODEL_SWEEP = "model/{corner}/sweep.csv"


# run folders

def corner_supplies():
    """Supply of each corner of the locked limits."""
    with open(LIMITS, "rb") as stream:
        entries = tomllib.load(stream)["corner"]
    return {entry["name"]: float(entry["vdd"]) for entry in entries}


def run_folder(spec, bench, name):
    folder = Path(spec) / bench / name
    if not folder.is_dir():
        raise measure.MeasureError(f"{folder}: no such run folder")
    return folder


def read_shots(folder):
    """Intervals (s) and codes that post_codes.py printed for one whole-converter run, and its LSB (s)."""
    post = Path(folder) / "post.log"
    if not post.is_file():
        raise measure.MeasureError(f"{post}: no such file")
    shots = []
    for line in post.read_text().splitlines():
        if not line.startswith("shot of"):
            continue
        match = SHOT_LINE.match(line.strip())
        if not match:
            raise measure.MeasureError(f"{post}: unread shot line: {line}")
        try:
            interval = float(match.group(1)) * 1e-9
        except ValueError:
            raise measure.MeasureError(f"{post}: unread interval: {line}") from None
        if match.group(3) == "1":
            raise measure.MeasureError(f"{post}: a shot overflowed")
        shots.append((interval, int(match.group(2))))
    if not shots:
        raise measure.MeasureError(f"{post}: no shots")

    # Only a post script that ran to its end printed its figure.
    if not any(re.match(r"(error_lsb|reading_ns) = ", line) for line in post.read_text().splitlines()):
        raise measure.MeasureError(f"{post}: the post script gave no figure")
    lsb = measure.read_printed(Path(folder) / "run.log", "lsb_ps") * 1e-12
    intervals, codes = zip(*shots)
    return np.array(intervals), np.array(codes), lsb


def read_model_sweep(path):
    """Intervals (s) and codes of a model sweep, a CSV file with the header interval_s,code."""
    path = Path(path)
    with open(path, newline="") as stream:
        rows = list(csv.reader(stream))
    if not rows or [name.strip() for name in rows[0]] != ["interval_s", "code"]:
        raise measure.MeasureError(f"{path}: the header must be interval_s,code")
    if len(rows) < 3:
        raise measure.MeasureError(f"{path}: fewer than two points")
    try:
        values = np.array([[float(field) for field in row] for row in rows[1:]])
    except ValueError as error:
        raise measure.MeasureError(f"{path}: {error}") from None
    if values.shape[1] != 2 or not np.all(np.isfinite(values)):
        raise measure.MeasureError(f"{path}: rows must hold two finite numbers")
    return values[:, 0], values[:, 1]


def sample_folders(spec, bench, corner):
    """Mismatch run folders of one bench at one corner, in sample order."""
    folders = {}
    for folder in (Path(spec) / bench).glob(f"{corner}_sample_*"):
        number = folder.name[len(corner) + len("_sample_"):]
        if not number.isdigit():
            raise measure.MeasureError(f"{folder}: unread sample folder")
        folders[int(number)] = folder
    if not folders:
        raise measure.MeasureError(f"{Path(spec) / bench}: no samples at {corner}")
    return [folders[number] for number in sorted(folders)]


def sample_dnl(folder):
    """DNL of each fine bin of one fine_dnl run, and the worst that its post script printed."""
    edges, slopes, offsets, period = post_dnl.read_run(Path(folder) / "run.log")
    dnl = measure.fine_bin_dnl(edges, period, offsets + offsets, slopes)
    printed = measure.read_printed(Path(folder) / "post.log", "dnl_lsb")

    # The printed figure has four decimals.
    if abs(np.max(np.abs(dnl)) - printed) > 6e-5:
        raise measure.MeasureError(f"{folder}: worst bin {np.max(np.abs(dnl)):.4f} LSB "
                                   f"against the printed {printed:.4f}")
    return dnl, printed


def read_values(spec):
    """Rows of signoff's values.csv as (row, where, value)."""
    path = Path(spec) / "values.csv"
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no such file")
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise measure.MeasureError(f"{path}: no header of row, where and value")
        values = []
        for row in reader:
            try:
                values.append((row["row"], row["where"], float(row["value"])))
            except (TypeError, ValueError):
                raise measure.MeasureError(f"{path}: unread line {row}") from None
    if not values:
        raise measure.MeasureError(f"{path}: no values")
    return values


def count_values(values, name):
    count = sum(1 for row, _, _ in values if row == name)
    if count == 0:
        raise measure.MeasureError(f"values.csv holds no value of {name}")
    return count


# plots

def save(figure, path, source):
    from PIL import Image, PngImagePlugin

    # Store a palette image, which keeps a plot near a quarter of its RGB size.
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100)
    image = Image.open(buffer).convert("RGB").quantize(colors=64)
    info = PngImagePlugin.PngInfo()
    info.add_text("Software", "doc/plots.py")
    info.add_text("Description", f"Generated by doc/plots.py from {source}")
    image.save(path, optimize=True, pnginfo=info)
    print(f"wrote {path} ({path.stat().st_size / 1024:.0f} kB)")


def plot_codes(plt, spec, out):
    print("codes against interval: span, shots and full_scale")
    runs = [("span", corner) for corner in CORNERS]
    for bench in ("shots", "full_scale"):
        runs += [(bench, corner) for corner in CORNERS if (Path(spec) / bench / corner).is_dir()]
        if not any(name == bench for name, _ in runs):
            raise measure.MeasureError(f"{Path(spec) / bench}: no run at any corner")
    markers = {"span": "o", "shots": "s", "full_scale": "^"}

    # line of each corner from its span run
    lines = {}
    for corner in CORNERS:
        intervals, codes, lsb = read_shots(run_folder(spec, "span", corner))
        lines[corner] = (lsb, codes[0] - intervals[0] / lsb)
        print(f"  span {corner}: LSB {lsb * 1e12:.3f} ps, offset {lines[corner][1]:+.2f} LSB")

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.6), sharex=True, height_ratios=[2, 1])
    ends = np.linspace(0, 42e-9, 2)
    for corner, (lsb, offset) in lines.items():
        top.plot(ends * 1e9, ends / lsb + offset, color=COLOURS[corner], lw=0.8, label=corner)
    bottom.axhline(0, color="grey", lw=0.6)
    labelled = set()
    for bench, corner in runs:
        intervals, codes, _ = read_shots(run_folder(spec, bench, corner))
        lsb, offset = lines[corner]
        error = codes - (intervals / lsb + offset)
        label = bench if bench not in labelled else None
        labelled.add(bench)
        top.plot(intervals * 1e9, codes, markers[bench], color=COLOURS[corner], ms=5, mfc="none", label=label)
        bottom.plot(intervals * 1e9, error, markers[bench], color=COLOURS[corner], ms=5, mfc="none")
        print(f"  {bench} {corner}: " + ", ".join(f"{interval * 1e9:g} ns code {code} ({miss:+.2f} LSB)"
                                                 for interval, code, miss in zip(intervals, codes, error)))

    # model sweep, where a run has written one
    for corner in CORNERS:
        path = Path(spec) / MODEL_SWEEP.format(corner=corner)
        if path.exists():
            intervals, codes = read_model_sweep(path)
            lsb, offset = lines[corner]
            top.plot(intervals * 1e9, codes, "-", color=COLOURS[corner], lw=1.6, alpha=0.5,
                     label="model" if "model" not in labelled else None)
            labelled.add("model")
            bottom.plot(intervals * 1e9, codes - (intervals / lsb + offset), "-", color=COLOURS[corner],
                        lw=1, alpha=0.5)
            print(f"  model {corner}: {len(codes)} points from {path}")

    top.set_ylabel("code (LSB)")
    top.legend(fontsize=7, ncol=2, loc="upper left")
    top.grid(alpha=0.3)
    bottom.set_xlabel("start to stop (ns)")
    bottom.set_ylabel("off the line (LSB)")
    bottom.set_ylim(-2.2, 2.2)
    bottom.grid(alpha=0.3)
    save(figure, out / "codes.png", spec)
    plt.close(figure)


def plot_dnl(plt, spec, out, values):
    print("fine DNL over the mismatch runs")
    figure, axes = plt.subplots(1, len(DNL_ROWS), figsize=(6.4, 2.8), sharey=True)
    bins = np.arange(12)
    for axis, (corner, row) in zip(axes, DNL_ROWS.items()):
        folders = sample_folders(spec, "fine_dnl", corner)
        if len(folders) != count_values(values, row):
            raise measure.MeasureError(f"{len(folders)} fine_dnl folders at {corner} against "
                                       f"{count_values(values, row)} values of {row}")
        worst = []
        for folder in folders:
            dnl, printed = sample_dnl(folder)
            worst.append(printed)
            axis.plot(bins, dnl, "-o", color=COLOURS[corner], lw=0.5, ms=2, alpha=0.6)
        print(f"  {corner}: {len(folders)} samples, worst bin {min(worst):.4f} to {max(worst):.4f} LSB")
        for limit in (-0.5, 0.5):
            axis.axhline(limit, color="black", lw=0.8, ls="--")
        axis.set_title(f"{corner}, {len(folders)} samples", fontsize=9)
        axis.set_xlabel("fine bin")
        axis.set_xticks(bins[::2])
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("DNL (LSB)")
    axes[0].set_ylim(-0.6, 0.6)
    save(figure, out / "fine_dnl.png", spec)
    plt.close(figure)


def plot_supply(plt, spec, out):
    print("LSB against supply")
    supplies = corner_supplies()
    figure, axis = plt.subplots(figsize=(6.4, 3.2))
    for corner in CORNERS:
        log = run_folder(spec, "ring_supply", corner) / "run.log"
        low, high = (measure.read_printed(log, name) for name in ("lsb_low_ps", "lsb_high_ps"))
        change = measure.read_printed(log, "change_pct")
        own = measure.read_printed(run_folder(spec, "ring", corner) / "run.log", "lsb_ps")
        axis.plot([1.08, 1.32], [low, high], "-o", color=COLOURS[corner], ms=4,
                  label=f"{corner}, {change:.2f} %")
        axis.plot(supplies[corner], own, "D", color=COLOURS[corner], ms=7, mfc="none",
                  label="ring bench" if corner == CORNERS[-1] else None)
        print(f"  {corner}: {low:.3f} ps at 1.08 V, {high:.3f} ps at 1.32 V ({change:.2f} %), "
              f"ring {own:.3f} ps at {supplies[corner]:g} V")
    axis.axhline(35, color="black", lw=0.8, ls="--")
    axis.set_xlabel("supply (V)")
    axis.set_ylabel("LSB (ps)")
    axis.set_xlim(1.05, 1.35)
    axis.set_ylim(26, 37)
    axis.legend(fontsize=7, ncol=3, loc="upper right")
    axis.grid(alpha=0.3)
    save(figure, out / "lsb_supply.png", spec)
    plt.close(figure)


def plot_loop(plt, spec, out, template):
    print("replica loop gain and phase")
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True)
    for corner in CORNERS:
        folder = Path(template.format(spec=spec, corner=corner))
        data = measure.read_wrdata(folder / "loop_gain.txt")
        if not {"frequency", "loop_db", "loop_deg"} <= set(data):
            raise measure.MeasureError(f"{folder / 'loop_gain.txt'}: no frequency, loop_db and loop_deg")
        margin = measure.read_printed(folder / "run.log", "pm_deg")
        gain.semilogx(data["frequency"], data["loop_db"], color=COLOURS[corner], lw=1,
                      label=f"{corner}, {margin:.1f} deg")
        phase.semilogx(data["frequency"], data["loop_deg"], color=COLOURS[corner], lw=1)
        print(f"  {corner}: {data['frequency'].size} points, DC gain {data['loop_db'][0]:.1f} dB, "
              f"phase margin {margin:.1f} deg, from {folder}")
    gain.axhline(0, color="black", lw=0.8)
    phase.axhline(-180, color="black", lw=0.8, ls="--")
    gain.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    gain.legend(fontsize=7, title="phase margin", title_fontsize=7)
    for axis in (gain, phase):
        axis.grid(alpha=0.3, which="both")
    save(figure, out / "replica_loop.png", template.format(spec=spec, corner="{corner}"))
    plt.close(figure)


def print_values(values):
    print("rows of values.csv")
    for name in dict.fromkeys(row for row, _, _ in values):
        numbers = [value for row, _, value in values if row == name]
        print(f"  {name}: {len(numbers)} values, {min(numbers):.5g} to {max(numbers):.5g}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("spec", nargs="?", default="build/signoff/bodring/spec",
                        help="signoff's spec folder of a run")
    parser.add_argument("--out", default=str(ROOT / "doc" / "datasheet"))
    parser.add_argument("--loop-runs", default="{spec}/replica_loop/{corner}",
                        help="replica_loop run folder of each corner, with {spec} and {corner}")
    args = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # check the run, then draw
    spec = Path(args.spec)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    values = read_values(spec)
    print_values(values)
    plot_codes(plt, spec, out)
    plot_dnl(plt, spec, out, values)
    plot_supply(plt, spec, out)
    plot_loop(plt, spec, out, args.loop_runs)


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
