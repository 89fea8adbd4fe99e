"""Tests of the measurement code."""

import numpy as np
import pytest

from tools import measure
from tools.measure import MeasureError


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


# ngspice files

def test_wrdata_reads_named_columns(tmp_path):
    path = write(tmp_path, "a.txt", "time v(a) v(b)\n0 1 2\n1e-9 3 4\n")
    data = measure.read_wrdata(path)
    assert data["v(b)"][1] == 4
    assert data["time"][1] == 1e-9


@pytest.mark.parametrize("text", ["", "time v(a)\n0 1\n", "time v(a)\n0 1\n1 2 3\n", "time v(a)\n0 x\n1 2\n"])
def test_wrdata_garbled_fails(tmp_path, text):
    with pytest.raises(MeasureError):
        measure.read_wrdata(write(tmp_path, "a.txt", text))


def test_wrdata_missing_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "none.txt")


def test_printed_takes_last_value(tmp_path):
    path = write(tmp_path, "run.log", "lsb_ps = 2.0e+01\nother = 3\nlsb_ps = 2.5e+01\n")
    assert measure.read_printed(path, "lsb_ps") == 25


def test_printed_missing_or_garbled_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_printed(write(tmp_path, "run.log", "other = 1\n"), "lsb_ps")
    with pytest.raises(MeasureError):
        measure.read_printed(write(tmp_path, "run2.log", "lsb_ps = nan\n"), "lsb_ps")


# waveforms

def test_period_of_a_known_sine():
    time = np.linspace(0, 10e-9, 20001)
    signal = np.sin(2 * np.pi * time / 288e-12 + 0.3)
    rises = measure.crossings(time, signal, edge="rise")
    assert measure.mean_period(rises) == pytest.approx(288e-12, rel=1e-4)


def test_rising_and_falling_edges_differ():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    signal = np.array([-1.0, 1.0, 1.0, -1.0])
    assert measure.crossings(time, signal, edge="rise") == pytest.approx([0.5])
    assert measure.crossings(time, signal, edge="fall") == pytest.approx([2.5])


def test_one_crossing_has_no_period():
    with pytest.raises(MeasureError):
        measure.mean_period([1.0])


# converter outputs

def outputs(codes, vdd=1.2, step=0.1e-9):
    """Valid pulses of 5 ns every 50 ns with the given codes held from each pulse on."""
    time = np.arange(0, 50e-9 * len(codes) + 20e-9, step)
    data = {"time": time, "v(valid)": np.zeros_like(time), "v(overflow)": np.zeros_like(time)}
    for bit in range(18):
        data[f"v(code{bit})"] = np.zeros_like(time)
    for index, code in enumerate(codes):
        start = 20e-9 + 50e-9 * index
        held = time >= start
        data["v(valid)"][(time >= start) & (time < start + 5e-9)] = vdd
        for bit in range(18):
            data[f"v(code{bit})"][held] = vdd if code >> bit & 1 else 0
    return data


def test_codes_read_in_order():
    results = measure.read_codes(outputs([41, 1158]), 1.2)
    assert [code for _, code, _ in results] == [41, 1158]
    assert results[0][0] == pytest.approx(20e-9, abs=0.2e-9)


def test_codes_missing_bit_fails():
    data = outputs([3])
    del data["v(code17)"]
    with pytest.raises(MeasureError):
        measure.read_codes(data, 1.2)


def test_codes_level_between_rails_fails():
    data = outputs([3])
    data["v(code4)"][:] = 0.6
    with pytest.raises(MeasureError):
        measure.read_codes(data, 1.2)


def test_span_error_known_answer():
    # 20 ns over 25 ps is 800 LSB
    assert measure.worst_error([40, 841], [1e-9, 21e-9], 25e-12) == pytest.approx(1.0)
    assert measure.worst_error([40, 839], [1e-9, 21e-9], 25e-12) == pytest.approx(1.0)
    assert measure.code_errors([40, 1640], [1e-9, 21e-9], 12.5e-12)[1] == pytest.approx(0.0)


def test_worst_error_picks_largest_in_either_order():
    intervals = [1e-9, 2e-9, 3e-9]
    assert measure.worst_error([0, 43, 78], intervals, 25e-12) == pytest.approx(3.0)
    assert measure.worst_error([0, 37, 82], intervals, 25e-12) == pytest.approx(3.0)


def test_swapped_codes_give_large_error():
    assert measure.worst_error([841, 40], [1e-9, 21e-9], 25e-12) > 1000


def test_bad_lsb_or_lengths_fail():
    with pytest.raises(MeasureError):
        measure.worst_error([1, 2], [1e-9, 2e-9], 0)
    with pytest.raises(MeasureError):
        measure.worst_error([1], [1e-9], 25e-12)
    with pytest.raises(MeasureError):
        measure.worst_error([1, 2], [1e-9], 25e-12)


# fine-stage linearity

def test_dnl_of_uniform_edges_is_zero():
    edges = np.arange(12) * 25e-12
    assert measure.fine_dnl(edges, 300e-12) == pytest.approx(0, abs=1e-9)


def test_dnl_of_one_shifted_edge():
    edges = np.arange(12) * 25e-12
    edges[5] += 5e-12
    assert measure.fine_dnl(edges, 300e-12) == pytest.approx(0.2)


def test_dnl_offset_over_slope_moves_edge():
    edges = np.arange(12) * 25e-12
    offsets = np.zeros(12)
    offsets[3] = 10e-3
    slopes = np.full(12, 1e9)
    # 10 mV at 1 V/ns is 10 ps, 0.4 LSB
    assert measure.fine_dnl(edges, 300e-12, offsets, slopes) == pytest.approx(0.4)
    assert measure.fine_dnl(edges, 300e-12, -offsets, slopes) == pytest.approx(0.4)


def test_dnl_needs_twelve_edges_in_order():
    with pytest.raises(MeasureError):
        measure.fine_dnl(np.arange(11) * 25e-12, 300e-12)
    edges = np.arange(12) * 25e-12
    edges[4], edges[5] = edges[5], edges[4]
    with pytest.raises(MeasureError):
        measure.fine_dnl(edges, 300e-12)


def test_bin_dnl_of_one_late_edge():
    # edge 5 is 5 ps late, so bin 4 is 0.2 LSB wide and bin 5 as much narrow
    edges = np.arange(12) * 25e-12
    edges[5] += 5e-12
    expected = np.zeros(12)
    expected[4], expected[5] = 0.2, -0.2
    assert measure.fine_bin_dnl(edges, 300e-12) == pytest.approx(expected, abs=1e-9)


def test_bin_dnl_wraps_into_the_next_period():
    # a late first edge narrows bin 0 and widens bin 11, which ends at the next period's first edge
    edges = np.arange(12) * 25e-12
    edges[0] += 5e-12
    dnl = measure.fine_bin_dnl(edges, 300e-12)
    assert dnl[0] == pytest.approx(-0.2)
    assert dnl[11] == pytest.approx(0.2)
    assert np.delete(dnl, [0, 11]) == pytest.approx(np.zeros(10), abs=1e-9)


def test_bin_dnl_offset_moves_its_edge_late():
    edges = np.arange(12) * 25e-12
    offsets = np.zeros(12)
    offsets[3] = 10e-3
    slopes = np.full(12, 1e9)
    dnl = measure.fine_bin_dnl(edges, 300e-12, offsets, slopes)
    assert dnl[2] == pytest.approx(0.4)
    assert dnl[3] == pytest.approx(-0.4)
    dnl = measure.fine_bin_dnl(edges, 300e-12, offsets, -slopes)
    assert dnl[2] == pytest.approx(-0.4)


@pytest.mark.parametrize("small, large", [(3, 8), (8, 3)])
def test_worst_dnl_takes_the_larger_bin_in_either_order(small, large):
    edges = np.arange(12) * 25e-12
    edges[small] += 2.5e-12
    edges[large] += 10e-12
    dnl = measure.fine_bin_dnl(edges, 300e-12)
    assert dnl[large - 1] == pytest.approx(0.4)
    assert dnl[small - 1] == pytest.approx(0.1)
    assert measure.fine_dnl(edges, 300e-12) == pytest.approx(0.4)


@pytest.mark.parametrize("bad", ["nan_edge", "nan_offset", "zero_period", "short"])
def test_bin_dnl_rejects_garbled_input(bad):
    edges = np.arange(12) * 25e-12
    offsets, slopes, period = np.zeros(12), np.full(12, 1e9), 300e-12
    if bad == "nan_edge":
        edges[7] = np.nan
    elif bad == "nan_offset":
        offsets[2] = np.nan
    elif bad == "zero_period":
        period = 0.0
    else:
        edges = edges[:10]
    with pytest.raises(MeasureError):
        measure.fine_bin_dnl(edges, period, offsets, slopes)


# sampler offset from a search

SEARCH = dict(search_from=-0.05, search_to=0.05, resolution=0.5e-3)


def test_search_offset_known_answer():
    assert measure.search_offset(0.0121094, 0.0125, **SEARCH) == pytest.approx(0.01230470, abs=1e-9)
    assert measure.search_offset(-0.03125, -0.0308594, **SEARCH) == pytest.approx(-0.0310547, abs=1e-9)


@pytest.mark.parametrize("low, high", [(0.0125, 0.0121094), (0.01, 0.01), (0.0498, 0.0502)])
def test_search_offset_swapped_or_outside_fails(low, high):
    with pytest.raises(MeasureError):
        measure.search_offset(low, high, **SEARCH)


def test_search_offset_wide_bracket_fails():
    with pytest.raises(MeasureError):
        measure.search_offset(0.0117188, 0.0125, **SEARCH)


@pytest.mark.parametrize("low, high", [(-0.05, -0.0496094), (0.0496094, 0.05)])
def test_search_offset_on_a_range_end_fails(low, high):
    with pytest.raises(MeasureError):
        measure.search_offset(low, high, **SEARCH)


def test_search_offset_not_finite_fails():
    with pytest.raises(MeasureError):
        measure.search_offset(float("nan"), 0.0125, **SEARCH)


def test_wrdata_without_header_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(write(tmp_path, "a.txt", "0 1\n1 2\n2 3\n"))


# period over shots

def test_bursts_split_at_gaps():
    times = np.concatenate([np.arange(10) * 0.3e-9, 100e-9 + np.arange(5) * 0.3e-9])
    bursts = measure.split_bursts(times, 2e-9)
    assert [len(burst) for burst in bursts] == [10, 5]
    assert bursts[1][0] == pytest.approx(100e-9)


@pytest.mark.parametrize("times", [[], [2e-9, 1e-9]])
def test_bursts_of_bad_crossings_fail(times):
    with pytest.raises(MeasureError):
        measure.split_bursts(times, 2e-9)


def test_window_periods_follow_a_slowing_ring():
    periods = 300e-12 + np.arange(120) * 0.01e-12
    times = np.concatenate([[0.0], np.cumsum(periods)])
    windows = measure.window_periods(times, 50, skip=1)
    assert len(windows) == 2
    assert windows[0] == pytest.approx(300e-12 + 25.5 * 0.01e-12)
    assert windows[1] - windows[0] == pytest.approx(50 * 0.01e-12)


def test_window_periods_need_a_whole_window():
    with pytest.raises(MeasureError):
        measure.window_periods(np.arange(50) * 1e-9, 50, skip=1)


@pytest.mark.parametrize("periods, drift", [([100, 100.02, 99.97], 0.03), ([100, 99.97, 100.02], 0.03),
                                           ([200, 200, 200.1], 0.05)])
def test_drift_against_the_first_window(periods, drift):
    assert measure.worst_drift_pct(periods) == pytest.approx(drift)


def test_drift_needs_two_windows():
    with pytest.raises(MeasureError):
        measure.worst_drift_pct([100.0])


@pytest.mark.parametrize("values", [[300.0, 300.3, 300.6], [300.6, 300.3, 300.0]])
def test_pair_difference_skips_equal_groups(values):
    # the first and last values share a group, so only neighbours count
    assert measure.worst_pair_difference_pct(values, ["a", "b", "a"]) == pytest.approx(0.1, rel=1e-3)


def test_pair_difference_needs_two_groups():
    with pytest.raises(MeasureError):
        measure.worst_pair_difference_pct([1.0, 2.0], ["a", "a"])


# sizing tables

TABLE = """# generated
# conditions
l_um,id_per_w_ua_um,vgs_v,gm_over_id,ft_ghz,vdsat_v,gm_over_gds
0.5,5,0.4,11,3,0.18,20
0.5,10,0.46,8.5,4,0.24,19
1,5,0.42,8.6,1,0.23,24
"""


def test_table_vdsat_interpolates_at_one_length(tmp_path):
    path = write(tmp_path, "t.csv", TABLE)
    assert measure.table_vdsat(path, 0.5, 5) == pytest.approx(0.18)
    assert measure.table_vdsat(path, 0.5, 50 ** 0.5) == pytest.approx(0.21)


@pytest.mark.parametrize("length, density", [(0.5, 20), (0.25, 5), (1, 5)])
def test_table_vdsat_outside_fails(tmp_path, length, density):
    with pytest.raises(MeasureError):
        measure.table_vdsat(write(tmp_path, "t.csv", TABLE), length, density)


def test_table_vdsat_garbled_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.table_vdsat(write(tmp_path, "t.csv", TABLE.replace("0.24", "x")), 0.5, 7)
    with pytest.raises(MeasureError):
        measure.table_vdsat(tmp_path / "none.csv", 0.5, 7)
