"""Tests of the stop sweep's figures."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from tools.measure import MeasureError

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "crossings" / "post_sweep.py"
spec = importlib.util.spec_from_file_location("post_sweep", SCRIPT)
post_sweep = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post_sweep)


def write_run(folder, codes, vdd=1.2, overflow_at=None, lsb_ps=25.0):
    """A run folder with a valid pulse every 50 ns carrying each code, and the printed LSB."""
    folder.mkdir(parents=True, exist_ok=True)
    time = np.arange(0, 50e-9 * len(codes) + 20e-9, 0.1e-9)
    columns = {"v(valid)": np.zeros_like(time), "v(overflow)": np.zeros_like(time)}
    for bit in range(18):
        columns[f"v(code{bit})"] = np.zeros_like(time)
    for index, code in enumerate(codes):
        start = 20e-9 + 50e-9 * index
        held = time >= start
        columns["v(valid)"][(time >= start) & (time < start + 5e-9)] = vdd
        columns["v(overflow)"][held] = vdd if index == overflow_at else 0.0
        for bit in range(18):
            columns[f"v(code{bit})"][held] = vdd if code >> bit & 1 else 0.0
    names = ["time"] + list(columns)
    rows = np.column_stack([time] + [columns[name] for name in names[1:]])
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows)
    (folder / "outputs.txt").write_text(text + "\n")
    (folder / "run.log").write_text(f"lsb_ps = {lsb_ps}\n")
    return folder


def test_steady_sweep():
    assert post_sweep.step_figures([10, 10, 11, 11, 12, 12, 13]) == (1, 0)


def test_step_down_is_counted():
    assert post_sweep.step_figures([10, 11, 10, 11, 12]) == (1, 1)


@pytest.mark.parametrize("codes", [[10, 22, 22, 23], [10, 10, 11, 23]])
def test_worst_step_in_either_place(codes):
    assert post_sweep.step_figures(codes) == (12, 0)


@pytest.mark.parametrize("codes", [[22, 10, 11, 11], [10, 11, 11, -1]])
def test_lap_down_in_either_place(codes):
    worst, down = post_sweep.step_figures(codes)
    assert worst == 12 and down == 1


def test_one_code_fails():
    with pytest.raises(MeasureError):
        post_sweep.step_figures([10])


def test_sweep_from_outputs(tmp_path):
    codes = [40, 40, 41, 41, 43, 42]
    figures = post_sweep.sweep_figures(write_run(tmp_path, codes), 1.2, 6, 7e-12)
    assert figures["worst_step_lsb"] == 2
    assert figures["nonmonotonic_steps"] == 1
    assert figures["code_span_lsb"] == 2
    assert figures["sweep_span_lsb"] == pytest.approx(5 * 7 / 25.0)


def test_missing_shot_fails(tmp_path):
    with pytest.raises(MeasureError):
        post_sweep.sweep_figures(write_run(tmp_path, [40, 40, 41]), 1.2, 4, 7e-12)


def test_overflow_fails(tmp_path):
    with pytest.raises(MeasureError):
        post_sweep.sweep_figures(write_run(tmp_path, [40, 41, 41], overflow_at=1), 1.2, 3, 7e-12)


def test_missing_or_garbled_outputs_fail(tmp_path):
    folder = write_run(tmp_path / "a", [40, 41])
    (folder / "outputs.txt").unlink()
    with pytest.raises(MeasureError):
        post_sweep.sweep_figures(folder, 1.2, 2, 7e-12)
    folder = write_run(tmp_path / "b", [40, 41])
    (folder / "outputs.txt").write_text("time v(valid)\n0 x\n")
    with pytest.raises(MeasureError):
        post_sweep.sweep_figures(folder, 1.2, 2, 7e-12)


def test_missing_lsb_fails(tmp_path):
    folder = write_run(tmp_path, [40, 41])
    (folder / "run.log").write_text("other = 1\n")
    with pytest.raises(MeasureError):
        post_sweep.sweep_figures(folder, 1.2, 2, 7e-12)
