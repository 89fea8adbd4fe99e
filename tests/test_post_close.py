"""Tests of the close-stop figures."""

import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tools import measure
from tools.measure import MeasureError

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "post_close.py"
spec = importlib.util.spec_from_file_location("post_close", SCRIPT)
post_close = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post_close)

VDD = 1.2
LSB_PS = 25.0
SPACING = 70e-9
REFERENCE = 3e-9
CLOSE = [0.0, 25e-12, 50e-12, 100e-12, 500e-12, 1e-9]
AFTER = [2.5e-9]


def right_codes(offset=-2):
    """Codes of a converter with the given offset, 3 ns over 25 ps being 120 LSB."""
    intervals = [REFERENCE] + CLOSE + AFTER
    return [max(0, round(offset + interval / (LSB_PS * 1e-12))) for interval in intervals]


def write_run(folder, codes, delays=None, overflow_at=None, extra_valid=None):
    """A run folder with a stop every 70 ns and each code's valid 30 ns after its stop.

    A code of None gives no valid. delays moves single valids, in s after their stop.
    """
    folder.mkdir(parents=True, exist_ok=True)
    intervals = [REFERENCE] + CLOSE + AFTER
    time = np.arange(0, 100e-9 + SPACING * len(codes), 0.1e-9)
    columns = {name: np.zeros_like(time) for name in ["v(valid)", "v(overflow)", "v(stop)"]}
    for bit in range(18):
        columns[f"v(code{bit})"] = np.zeros_like(time)

    # stops and the valids that follow them
    valids = []
    for index, interval in enumerate(intervals):
        stop = 40e-9 + SPACING * index + interval
        columns["v(stop)"][(time >= stop) & (time < stop + 5e-9)] = VDD
        if codes[index] is not None:
            delay = (delays or {}).get(index, 30e-9)
            valids.append((stop + delay, codes[index], index == overflow_at))
    if extra_valid is not None:
        valids.append(extra_valid)

    # codes held from each valid on
    for edge, code, overflow in sorted(valids):
        held = time >= edge
        columns["v(valid)"][(time >= edge) & (time < edge + 5e-9)] = VDD
        columns["v(overflow)"][held] = VDD if overflow else 0.0
        for bit in range(18):
            columns[f"v(code{bit})"][held] = VDD if code >> bit & 1 else 0.0

    names = ["time"] + list(columns)
    rows = np.column_stack([time] + [columns[name] for name in names[1:]])
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows)
    (folder / "outputs.txt").write_text(text + "\n")
    (folder / "run.log").write_text(f"lsb_ps = {LSB_PS}\n")
    return folder


def figures(folder):
    return post_close.close_figures(folder, VDD, REFERENCE, CLOSE, AFTER, 60e-9)


def test_right_codes_give_no_wrong_code(tmp_path):
    result, rows = figures(write_run(tmp_path, right_codes()))
    assert result["wrong_codes"] == 0
    assert result["missing_codes"] == 0
    assert result["offset_lsb"] == pytest.approx(-2.0)
    assert rows[-2]["expected"] == pytest.approx(38.0)
    assert rows[1]["expected"] == 0


def test_lsb_twice_as_large_is_caught(tmp_path):
    folder = write_run(tmp_path, right_codes())
    (folder / "run.log").write_text(f"lsb_ps = {2 * LSB_PS}\n")
    result, _ = figures(folder)
    assert result["wrong_codes"] >= 2


def test_lost_stop_and_next_shot_wrong(tmp_path):
    codes = right_codes()
    codes[2] = None
    codes[3] = 2800
    result, rows = figures(write_run(tmp_path, codes))
    assert result["missing_codes"] == 1
    assert result["wrong_codes"] == 2
    assert rows[2]["fault"] == "no code"
    assert rows[4]["fault"] is None and rows[4]["code"] == codes[4]


@pytest.mark.parametrize("first, second", [(2, -2), (-2, 2)])
def test_two_lsb_off_either_way(tmp_path, first, second):
    codes = right_codes(offset=3)
    codes[5] += first
    codes[7] += second
    result, rows = figures(write_run(tmp_path, codes))
    assert result["wrong_codes"] == 2
    assert rows[5]["fault"] and rows[7]["fault"]


def test_one_lsb_off_is_right(tmp_path):
    codes = right_codes()
    codes[6] += 1
    assert figures(write_run(tmp_path, codes))[0]["wrong_codes"] == 0


def test_fall_within_tolerance_is_wrong(tmp_path):
    # 25 and 50 ps shots expect 4 and 5 LSB, and read 5 and 4
    codes = right_codes(offset=3)
    codes[2], codes[3] = codes[3], codes[2]
    result, rows = figures(write_run(tmp_path, codes))
    assert result["wrong_codes"] == 1
    assert "below" in rows[3]["fault"]


def test_overflow_is_wrong(tmp_path):
    codes = right_codes()
    assert figures(write_run(tmp_path, codes, overflow_at=7))[0]["wrong_codes"] == 1


def test_late_code_is_a_stray_not_the_next_shot(tmp_path):
    codes = right_codes()
    result, rows = figures(write_run(tmp_path, codes, delays={3: 65e-9}))
    assert rows[3]["fault"] == "no code"
    assert rows[4]["codes"] == 1
    assert result["stray_codes"] == 1
    assert result["wrong_codes"] == 2


def test_missing_reference_fails(tmp_path):
    codes = right_codes()
    codes[0] = None
    with pytest.raises(MeasureError):
        figures(write_run(tmp_path, codes))


def test_missing_or_garbled_files_fail(tmp_path):
    folder = write_run(tmp_path / "a", right_codes())
    (folder / "outputs.txt").unlink()
    with pytest.raises(MeasureError):
        figures(folder)
    folder = write_run(tmp_path / "b", right_codes())
    (folder / "outputs.txt").write_text("time v(valid)\n0 x\n1 2\n")
    with pytest.raises(MeasureError):
        figures(folder)
    folder = write_run(tmp_path / "c", right_codes())
    (folder / "run.log").write_text("lsb_ps = garbled\n")
    with pytest.raises(MeasureError):
        figures(folder)
    folder = write_run(tmp_path / "d", right_codes())
    (folder / "run.log").unlink()
    with pytest.raises(MeasureError):
        figures(folder)


def test_stop_count_must_match(tmp_path):
    folder = write_run(tmp_path, right_codes())
    with pytest.raises(MeasureError):
        post_close.close_figures(folder, VDD, REFERENCE, CLOSE[:-1], AFTER, 60e-9)


def run_script(folder):
    command = [sys.executable, str(SCRIPT), "--reference", "3e-9", "--close"] + [str(value) for value in CLOSE]
    command += ["--after", "2.5e-9", "--dir", str(folder), "--vdd", str(VDD)]
    return subprocess.run(command, capture_output=True, text=True)


def test_script_prints_figures(tmp_path):
    codes = right_codes()
    codes[2] = None
    result = run_script(write_run(tmp_path, codes))
    assert result.returncode == 0
    assert "wrong_codes = 1" in result.stdout
    assert "missing_codes = 1" in result.stdout
    assert "offset_lsb = -2.000" in result.stdout


def test_script_fails_without_outputs(tmp_path):
    folder = write_run(tmp_path, right_codes())
    (folder / "outputs.txt").unlink()
    result = run_script(folder)
    assert result.returncode != 0
    assert "post_close" in result.stderr


def test_match_codes_by_time():
    readings = [(31e-9, 5, False), (105e-9, 7, False), (210e-9, 9, False)]
    matched, strays = measure.match_codes(readings, [0.0, 70e-9, 140e-9], 60e-9)
    assert [len(shot) for shot in matched] == [1, 1, 0]
    assert strays == [(210e-9, 9, False)]


def test_match_codes_rejects_overlapping_windows():
    with pytest.raises(MeasureError):
        measure.match_codes([], [0.0, 50e-9], 60e-9)
