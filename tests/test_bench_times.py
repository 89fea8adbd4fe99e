"""Tests of the bench run-time summary."""

import os

import pytest

from tools import bench_times
from tools.bench_times import TimesError


def make_run(folder, start, end, post=None):
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("deck")
    (folder / "run.log").write_text("log")
    os.utime(folder / "run.sp", (start, start))
    os.utime(folder / "run.log", (end, end))
    if post is not None:
        (folder / "post.log").write_text("post")
        os.utime(folder / "post.log", (post, post))


def test_times_add_over_runs(tmp_path):
    make_run(tmp_path / "ring" / "tt", 1000, 1030)
    make_run(tmp_path / "ring" / "ss_cold", 1000, 1090)
    make_run(tmp_path / "span" / "tt", 2000, 2100, post=2160)
    times = bench_times.bench_times(tmp_path)
    assert times["ring"] == (2, 120)
    assert times["span"] == (1, 160)


def test_command_bench_counts(tmp_path):
    folder = tmp_path / "logic" / "tt"
    folder.mkdir(parents=True)
    for name, stamp in (("cells.spice", 500), ("command.log", 545)):
        (folder / name).write_text("x")
        os.utime(folder / name, (stamp, stamp))
    assert bench_times.bench_times(tmp_path)["logic"] == (1, 45)


def test_missing_log_fails(tmp_path):
    folder = tmp_path / "ring" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("deck")
    (folder / "cells.spice").write_text("cells")
    with pytest.raises(TimesError):
        bench_times.bench_times(tmp_path)


def test_missing_folder_fails(tmp_path):
    with pytest.raises(TimesError):
        bench_times.bench_times(tmp_path / "none")
