"""Tests of the fine DNL figures."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "post_dnl.py"

SPACING = 25e-12
SLOPE = 8.203125e9
# bracket of sampler 1, whose middle 4.1015625 mV over SLOPE is 0.5 ps
OFFSET_BRACKET = (3.90625e-3, 4.296875e-3)
CENTRED = (-0.1953125e-3, 0.1953125e-3)


def write_log(folder, drop=None, unfinished=0, brackets=None):
    """A run log of uniform crossings with f1 1 ps late and sampler 1 offset by 4.1 mV."""
    falls = [k * SPACING for k in range(6)]
    rises = [(6 + k) * SPACING for k in range(6)]
    falls[1] += 1e-12
    values = {"tnext": 12 * SPACING}
    for k in range(6):
        values[f"tfall{k}"] = falls[k]
        values[f"trise{k}"] = rises[k]
        values[f"sfall{k}"] = -SLOPE
        values[f"srise{k}"] = SLOPE
        low, high = (brackets or {}).get(k, OFFSET_BRACKET if k == 1 else CENTRED)
        values[f"search_low{k}"] = low
        values[f"search_high{k}"] = high
    values["unfinished_decisions"] = unfinished
    lines = [f"{name:<20}=  {value:.9e}" for name, value in values.items() if name != drop]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    return folder


def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment)


def test_offset_moves_edges_against_the_slope(tmp_path):
    # f1 is 1 ps late and its offset takes 0.5 ps back, while r1 moves 0.5 ps late
    result = run_script(write_log(tmp_path))
    assert result.returncode == 0, result.stderr
    assert "dnl_crossings_lsb = 0.0400" in result.stdout
    assert "dnl_lsb = 0.0200" in result.stdout


def test_offset_of_opposite_sign_adds(tmp_path):
    negative = (-OFFSET_BRACKET[1], -OFFSET_BRACKET[0])
    result = run_script(write_log(tmp_path, brackets={1: negative}))
    assert result.returncode == 0, result.stderr
    assert "dnl_lsb = 0.0600" in result.stdout


def test_unfinished_decision_fails(tmp_path):
    result = run_script(write_log(tmp_path, unfinished=1))
    assert result.returncode != 0
    assert "post_dnl" in result.stderr


@pytest.mark.parametrize("name", ["search_high3", "unfinished_decisions", "srise2"])
def test_missing_value_fails(tmp_path, name):
    result = run_script(write_log(tmp_path, drop=name))
    assert result.returncode != 0
    assert "post_dnl" in result.stderr


@pytest.mark.parametrize("bracket", [(-0.05, -0.0496094), (0.0496094, 0.05), (0.0125, 0.0121094)])
def test_bracket_on_range_end_or_swapped_fails(tmp_path, bracket):
    result = run_script(write_log(tmp_path, brackets={4: bracket}))
    assert result.returncode != 0
    assert "post_dnl" in result.stderr


def test_missing_log_fails(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "post_dnl" in result.stderr
