#!/usr/bin/env python3
"""Run time of each bench of a signoff run, from the times of its run files."""

import argparse
import sys
from pathlib import Path


class TimesError(RuntimeError):
    pass


def run_seconds(run):
    """Seconds from the first file that signoff wrote in a run folder to the last log write."""
    files = [path for path in run.iterdir() if path.is_file() and not path.is_symlink()]
    logs = [path for path in files if path.suffix == ".log"]
    if not logs or len(files) < 2:
        raise TimesError(f"{run}: no log")
    return max(path.stat().st_mtime for path in logs) - min(path.stat().st_mtime for path in files)


def bench_times(spec):
    """Runs and seconds summed over the runs of each bench under a signoff spec folder."""
    spec = Path(spec)
    if not spec.is_dir():
        raise TimesError(f"{spec}: no such folder")
    times = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = sorted(path for path in bench.iterdir() if path.is_dir())
        if not runs:
            raise TimesError(f"{bench}: no runs")
        times[bench.name] = (len(runs), sum(run_seconds(run) for run in runs))
    if not times:
        raise TimesError(f"{spec}: no benches")
    return times


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("spec", nargs="?", default="build/signoff/bodring/spec")
    args = parser.parse_args()
    times = bench_times(args.spec)
    print("bench run times, from each run folder's first file to its last log, summed per bench:")
    print(f"{'bench':<14}{'runs':>6}{'minutes':>10}")
    for bench, (runs, seconds) in times.items():
        print(f"{bench:<14}{runs:>6}{seconds / 60:>10.1f}")
    print(f"{'total':<14}{sum(r for r, _ in times.values()):>6}{sum(s for _, s in times.values()) / 60:>10.1f}")


if __name__ == "__main__":
    try:
        main()
    except TimesError as error:
        print(f"bench_times: {error}", file=sys.stderr)
        sys.exit(1)
