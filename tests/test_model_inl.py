"""Tests of the model's INL from sweeps of start-to-stop intervals."""

import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "model" / "inl.py"
spec = importlib.util.spec_from_file_location("inl", SCRIPT)
inl = importlib.util.module_from_spec(spec)
spec.loader.exec_module(inl)

LSB = 30.0
OFFSET = 64.0
WINDOWS = (OFFSET + 14 * LSB, OFFSET + 664 * LSB, OFFSET + 1340 * LSB)


def sweep(levels=None, coarse_shift=None):
    """Points of a converter whose code k starts at OFFSET + k LSB, or at levels[k] where given.

    Fine windows of two periods are sampled every 64th of an LSB, on the half step so that
    every transition lies half-way between two points, and coarse points sit in the middle of
    every 17th code.
    """
    starts = OFFSET + LSB * np.arange(1, 1500)
    for level, start in (levels or {}).items():
        starts[level - 1] = start
    starts = np.sort(starts)

    def code(interval):
        return int(np.searchsorted(starts, interval, side="right"))

    points = []
    for number, start in enumerate(WINDOWS, start=1):
        for step in range(24 * 64):
            interval = start + (step + 0.5) * LSB / 64
            points.append((f"fine{number}", interval, code(interval)))
    for middle in range(1, 1367, 17):
        interval = OFFSET + (middle + 0.5) * LSB
        points.append(("coarse", interval, code(interval) + (coarse_shift or {}).get(middle, 0)))
    return points


def first_code(window):
    """First code that starts inside a window."""
    return int(np.floor((WINDOWS[window] - OFFSET) / LSB)) + 1


def write(path, points):
    path.write_text("# kind interval_ps code\n" + "".join(f"{kind} {interval:.6f} {code}\n"
                                                         for kind, interval, code in points))
    return path


def test_ideal_ramp_gives_zero():
    worst, lsb, offset = inl.inl(sweep())
    assert worst == pytest.approx(0.0, abs=1e-6)
    assert lsb == pytest.approx(LSB)
    assert offset == pytest.approx(OFFSET)


def test_one_code_moved_by_one_lsb_gives_one():
    level = first_code(1) + 5
    worst, _, _ = inl.inl(sweep({level: OFFSET + (level + 1) * LSB}))
    assert worst == pytest.approx(1.0, abs=0.02)


@pytest.mark.parametrize("first, second", [(0.3, -0.6), (-0.6, 0.3)])
def test_worst_of_unequal_deviations_in_either_order(first, second):
    low, high = first_code(1) + 3, first_code(1) + 15
    worst, _, _ = inl.inl(sweep({low: OFFSET + (low + first) * LSB, high: OFFSET + (high + second) * LSB}))
    assert worst == pytest.approx(0.6, abs=0.02)


@pytest.mark.parametrize("shift", [12, -12])
def test_coarse_point_a_lap_off(shift):
    # the point sits in the middle of its code, so a lap off misses the line by 11.5 LSB
    worst, _, _ = inl.inl(sweep(coarse_shift={681: shift}))
    assert worst == pytest.approx(11.5, abs=1e-6)


def test_code_zero_below_the_first_code_is_no_error():
    points = sweep() + [("coarse", 1.0, 0), ("coarse", OFFSET - 3 * LSB, 0)]
    worst, _, _ = inl.inl(points)
    assert worst == pytest.approx(0.0, abs=1e-6)


def test_code_zero_well_above_the_first_code_counts():
    worst, _, _ = inl.inl(sweep() + [("coarse", OFFSET + 10.5 * LSB, 0)])
    assert worst == pytest.approx(9.5, abs=1e-6)


def test_missing_file_fails(tmp_path):
    with pytest.raises(inl.SweepError, match="no such file"):
        inl.read_sweep(tmp_path / "none.txt")


@pytest.mark.parametrize("line", ["fine1 500.0", "fine1 500.0 14 2", "fine1 x 14", "fine1 500.0 1.5",
                                  "window 500.0 14", "fine 500.0 14", "coarse nan 3"])
def test_garbled_line_fails(tmp_path, line):
    path = write(tmp_path / "sweep.txt", sweep()[:10])
    path.write_text(path.read_text() + line + "\n")
    with pytest.raises(inl.SweepError):
        inl.read_sweep(path)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("# kind interval_ps code\n")
    with pytest.raises(inl.SweepError, match="no points"):
        inl.read_sweep(path)


def test_window_without_a_step_fails():
    points = [point for point in sweep() if point[0] != "fine2"] + [("fine2", 100.0, 3), ("fine2", 101.0, 3)]
    with pytest.raises(inl.SweepError, match="fine2 has no code step"):
        inl.inl(points)


def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


@pytest.mark.parametrize("order", [(0.3, 0.6), (0.6, 0.3)])
def test_script_prints_the_worst_mismatch_sample(tmp_path, order):
    nominal = write(tmp_path / "sweep_nominal.txt", sweep())
    level = first_code(1) + 4
    samples = [write(tmp_path / f"sweep_sample_{n:02d}.txt", sweep({level: OFFSET + (level + shift) * LSB}))
               for n, shift in enumerate(order, start=1)]
    result = run_script(nominal, "--samples", 2, "--mismatch", *samples)
    assert result.returncode == 0, result.stderr
    assert "inl_lsb = 0.0000" in result.stdout
    figure = float(result.stdout.split("inl_mismatch_lsb = ")[1].split()[0])
    assert figure == pytest.approx(0.6, abs=0.02)


def test_script_fails_on_a_missing_sample(tmp_path):
    nominal = write(tmp_path / "sweep_nominal.txt", sweep())
    sample = write(tmp_path / "sweep_sample_01.txt", sweep())
    result = run_script(nominal, "--samples", 2, "--mismatch", sample)
    assert result.returncode != 0
    assert "inl_lsb" not in result.stdout


def test_script_fails_on_a_garbled_file(tmp_path):
    nominal = tmp_path / "sweep_nominal.txt"
    nominal.write_text("fine1 500.0 x\n")
    sample = write(tmp_path / "sweep_sample_01.txt", sweep())
    result = run_script(nominal, "--samples", 1, "--mismatch", sample)
    assert result.returncode != 0
    assert "inl_lsb" not in result.stdout
