"""Tests of the datasheet plots' readers."""

import importlib.util
from pathlib import Path

import pytest

from tools.measure import MeasureError

SCRIPT = Path(__file__).resolve().parent.parent / "doc" / "plots.py"
spec = importlib.util.spec_from_file_location("plots", SCRIPT)
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

SPAN_POST = """read 2 codes with an LSB of 29.872 ps
shot of 1.000 ns: code 31, overflow 0, valid at 72.56 ns
shot of 21.000 ns: code 701, overflow 0, valid at 172.55 ns
errors in LSB: +0.00 +0.47
offset_lsb = -2.477
error_lsb = 0.4692
"""

SPACING = 25e-12
SLOPE = 8.203125e9


def write_shots(folder, post=SPAN_POST, lsb="lsb_ps = 2.9872e+01\n"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "post.log").write_text(post)
    (folder / "run.log").write_text(lsb)
    return folder


def write_dnl_run(folder, late_ps, printed):
    """A fine_dnl run with edges late by late_ps (edge index to ps), centred offsets, and its post log."""
    edges = [k * SPACING + late_ps.get(k, 0) * 1e-12 for k in range(12)]
    values = {"tnext": 12 * SPACING, "unfinished_decisions": 0}
    for k in range(6):
        values[f"tfall{k}"] = edges[k]
        values[f"trise{k}"] = edges[6 + k]
        values[f"sfall{k}"] = -SLOPE
        values[f"srise{k}"] = SLOPE
        values[f"search_low{k}"] = -0.1953125e-3
        values[f"search_high{k}"] = 0.1953125e-3
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text("".join(f"{name:<20}=  {value:.9e}\n" for name, value in values.items()))
    (folder / "post.log").write_text(f"dnl_crossings_lsb = {printed:.4f}\ndnl_lsb = {printed:.4f}\n")
    return folder


# whole-converter codes

def test_shots_are_read_with_their_lsb(tmp_path):
    intervals, codes, lsb = plots.read_shots(write_shots(tmp_path / "tt"))
    assert intervals == pytest.approx([1e-9, 21e-9])
    assert list(codes) == [31, 701]
    assert lsb == pytest.approx(29.872e-12)


@pytest.mark.parametrize("post", [
    SPAN_POST.replace("code 701", "code seven"),
    SPAN_POST.replace("overflow 0, valid at 172", "overflow 1, valid at 172"),
    SPAN_POST.replace("error_lsb = 0.4692\n", ""),
    "read 0 codes\nerror_lsb = 0\n",
])
def test_garbled_or_unfinished_shots_fail(tmp_path, post):
    with pytest.raises(MeasureError):
        plots.read_shots(write_shots(tmp_path / "tt", post=post))


def test_shots_without_lsb_or_log_fail(tmp_path):
    with pytest.raises(MeasureError):
        plots.read_shots(write_shots(tmp_path / "a", lsb="tfirst = 1e-9\n"))
    with pytest.raises(MeasureError):
        plots.read_shots(tmp_path / "missing")


def test_model_sweep_is_read_and_checked(tmp_path):
    path = tmp_path / "sweep.csv"
    path.write_text("interval_s,code\n1e-9,31\n2e-9,64\n")
    intervals, codes = plots.read_model_sweep(path)
    assert intervals == pytest.approx([1e-9, 2e-9])
    assert codes == pytest.approx([31, 64])
    for text in ("code,interval_s\n31,1e-9\n64,2e-9\n", "interval_s,code\n1e-9,31\n2e-9,x\n",
                 "interval_s,code\n1e-9,31\n2e-9,nan\n", "interval_s,code\n1e-9,31\n"):
        path.write_text(text)
        with pytest.raises(MeasureError):
            plots.read_model_sweep(path)


# fine DNL of the mismatch runs

def test_sample_dnl_recomputes_the_printed_figure(tmp_path):
    # f3 2.5 ps late widens bin 2 by 0.1 LSB and narrows bin 3 as much
    dnl, printed = plots.sample_dnl(write_dnl_run(tmp_path, {3: 2.5}, 0.1))
    assert dnl[2] == pytest.approx(0.1)
    assert dnl[3] == pytest.approx(-0.1)
    assert printed == pytest.approx(0.1)


@pytest.mark.parametrize("small, large", [(3, 8), (8, 3)])
def test_sample_dnl_checks_the_worst_bin_in_either_order(tmp_path, small, large):
    folder = write_dnl_run(tmp_path / "right", {small: 2.5, large: 7.5}, 0.3)
    dnl, _ = plots.sample_dnl(folder)
    assert dnl[large - 1] == pytest.approx(0.3)
    with pytest.raises(MeasureError):
        plots.sample_dnl(write_dnl_run(tmp_path / "wrong", {small: 2.5, large: 7.5}, 0.1))


def test_sample_dnl_that_differs_from_its_post_log_fails(tmp_path):
    with pytest.raises(MeasureError):
        plots.sample_dnl(write_dnl_run(tmp_path, {3: 2.5}, 0.2))


def test_sample_dnl_without_log_fails(tmp_path):
    with pytest.raises(MeasureError):
        plots.sample_dnl(tmp_path)


def test_samples_come_in_number_order(tmp_path):
    for number in (10, 2, 1, 9):
        (tmp_path / "fine_dnl" / f"tt_sample_{number}").mkdir(parents=True)
    (tmp_path / "fine_dnl" / "ss_hot_sample_3").mkdir()
    folders = plots.sample_folders(tmp_path, "fine_dnl", "tt")
    names = [folder.name for folder in folders]
    assert names == ["tt_sample_1", "tt_sample_2", "tt_sample_9", "tt_sample_10"]
    with pytest.raises(MeasureError):
        plots.sample_folders(tmp_path, "fine_dnl", "ff_cold")


def test_values_csv_is_read_and_counted(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ndnl,tt seed 1,0.15,LSB,configured\n"
                    "dnl,tt seed 2,0.2,LSB,configured\nlsb,tt,29.8,ps,configured\n")
    values = plots.read_values(tmp_path)
    assert plots.count_values(values, "dnl") == 2
    with pytest.raises(MeasureError):
        plots.count_values(values, "dnl_ss_hot")
    path.write_text("row,where,value\ndnl,tt,abc\n")
    with pytest.raises(MeasureError):
        plots.read_values(tmp_path)
    path.unlink()
    with pytest.raises(MeasureError):
        plots.read_values(tmp_path)
