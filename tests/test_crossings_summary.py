"""Tests of the range-crossing summary."""

import importlib.util
import os
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "crossings" / "summary.py"
spec = importlib.util.spec_from_file_location("crossings_summary", SCRIPT)
crossings_summary = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings_summary)
SummaryError = crossings_summary.SummaryError

CONFIG = """
[[corner]]
name = "hot"
process = "ff"
vdd = 1.08
temp = 85
res = "bcs"

[[corner]]
name = "cold"
process = "ss"
vdd = 1.32
temp = -40

[[spec]]
name = "lsb"
figure = "ring.lsb_ps"
max = 35
unit = "ps"
about = "loop period over twelve"

[[spec]]
name = "drift"
figure = "ring_supply.change_pct"
max = 4
corners = ["cold"]
about = "LSB change"
"""

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| loop period over twelve | at most 35 | 31 | ps | cold | 22 | 31 | met on the schematic |
| LSB change | at most 4 | 5.5 | % | cold | 5.5 | 5.5 | missed on the schematic |
"""


def make_run(run, start, end):
    run.mkdir(parents=True)
    for name, stamp in (("run.sp", start), ("run.log", end)):
        (run / name).write_text("x")
        os.utime(run / name, (stamp, stamp))


def make_spec(tmp_path, values):
    config = tmp_path / "crossings.toml"
    config.write_text(CONFIG)
    spec = tmp_path / "spec"
    make_run(spec / "ring" / "hot", 1000, 1090)
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n" + values)
    (spec / "table.md").write_text(TABLE)
    return config, spec


def table_row(text, name):
    return next(line for line in text.splitlines() if line.startswith(f"| {name} |"))


def test_figures_land_in_their_corners(tmp_path):
    config, spec = make_spec(tmp_path, "lsb,hot,22.0,ps,schematic\nlsb,cold,31.0,ps,schematic\n"
                                       "drift,cold,5.5,%,schematic\n")
    text, gaps = crossings_summary.summary(config, spec)
    assert gaps == 0
    assert table_row(text, "lsb") == "| lsb | at most 35 ps | 22 | 31 | met on the schematic |"
    assert table_row(text, "drift") == "| drift | at most 4 |  | 5.5 | missed on the schematic |"
    assert "| ring | 1 | 1.5 | 1.50 |" in text


def test_missing_figure_is_a_gap(tmp_path):
    config, spec = make_spec(tmp_path, "lsb,cold,31.0,ps,schematic\ndrift,cold,,%,schematic\n")
    text, gaps = crossings_summary.summary(config, spec)
    assert gaps == 2
    assert table_row(text, "lsb").split(" | ")[2] == "no value"


def test_garbled_figure_is_a_gap(tmp_path):
    config, spec = make_spec(tmp_path, "lsb,hot,void,ps,schematic\nlsb,cold,31.0,ps,schematic\n"
                                       "drift,cold,nan,%,schematic\n")
    _, gaps = crossings_summary.summary(config, spec)
    assert gaps == 2


def test_missing_values_fail(tmp_path):
    config, spec = make_spec(tmp_path, "")
    (spec / "values.csv").unlink()
    with pytest.raises(SummaryError):
        crossings_summary.summary(config, spec)


def test_values_without_columns_fail(tmp_path):
    config, spec = make_spec(tmp_path, "")
    (spec / "values.csv").write_text("figure;corner\nlsb;hot\n")
    with pytest.raises(SummaryError):
        crossings_summary.summary(config, spec)


def test_second_folder_fills_its_corner(tmp_path):
    config, spec = make_spec(tmp_path, "lsb,hot,22.0,ps,schematic\nlsb,cold,,ps,schematic\n"
                                       "drift,cold,,%,schematic\n")
    second = tmp_path / "second"
    make_run(second / "ring_supply" / "cold", 2000, 2030)
    (second / "values.csv").write_text("row,where,value,unit,netlist\nlsb,cold,33.0,ps,schematic\n"
                                       "drift,cold,3.5,%,schematic\n")
    (second / "table.md").write_text(TABLE.replace("5.5 | % | cold | 5.5 | 5.5 | missed", "3.5 | % | cold | 3.5 | 3.5 | met"))
    text, gaps = crossings_summary.summary(config, [spec, second])
    assert gaps == 0
    assert table_row(text, "lsb") == "| lsb | at most 35 ps | 22 | 33 | met on the schematic |"
    assert table_row(text, "drift") == "| drift | at most 4 |  | 3.5 | met on the schematic |"
    assert "| ring | 1 | 1.5 | 1.50 |" in text
    assert "| ring_supply | 1 | 0.5 | 0.50 |" in text


def test_figure_in_two_folders_fails(tmp_path):
    config, spec = make_spec(tmp_path, "lsb,hot,22.0,ps,schematic\nlsb,cold,31.0,ps,schematic\n")
    second = tmp_path / "second"
    (second / "ring" / "cold").mkdir(parents=True)
    (second / "values.csv").write_text("row,where,value,unit,netlist\nlsb,cold,30.0,ps,schematic\n")
    (second / "table.md").write_text(TABLE)
    with pytest.raises(SummaryError):
        crossings_summary.summary(config, [spec, second])
