"""Tests of the table builder's parsing and computing"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tools import tables  # noqa: E402

THERMAL_V = 0.02585
SLOPE = 1.3
VT = 0.35
SPECIFIC_A = 20e-6


def ekv_current(vgs):
    x = (vgs - VT) / (2 * SLOPE * THERMAL_V)
    return SPECIFIC_A * np.log1p(np.exp(x)) ** 2


def ekv_gm_over_id(vgs):
    x = (vgs - VT) / (2 * SLOPE * THERMAL_V)
    return (1 / (SLOPE * THERMAL_V)) * (1 / (1 + np.exp(-x))) / np.log1p(np.exp(x))


def write_sweep(path, rows, header="vgs id"):
    lines = [header] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# gm/ID

def test_exponential_curve_gives_one_over_n_ut():
    vgs = np.arange(0.0, 0.3, 0.005)
    current = 1e-9 * np.exp(vgs / (SLOPE * THERMAL_V))
    ratio = tables.numeric_gm(vgs, current) / current
    assert ratio[1:-1] == pytest.approx(1 / (SLOPE * THERMAL_V), rel=0.01)


def test_square_law_gives_two_over_overdrive():
    vgs = np.arange(0.5, 1.2, 0.005)
    current = 1e-3 * (vgs - VT) ** 2
    ratio = tables.numeric_gm(vgs, current) / current
    assert ratio[1:-1] == pytest.approx(2 / (vgs[1:-1] - VT), rel=0.005)


def test_rows_follow_the_analytic_ekv_curve():
    vgs = np.arange(0.0, 1.32, 0.005)
    width = 10.0
    cgg = np.full_like(vgs, 10e-15)
    rows = tables.gmid_rows({"vgs": vgs, "id": ekv_current(vgs)}, 1, 0.13, width, cgg=cgg)
    assert len(rows) > 10
    for row in rows:
        expected = ekv_gm_over_id(row["vgs_v"])
        assert row["gm_over_id"] == pytest.approx(expected, rel=0.02)
        assert row["vdsat_v"] == pytest.approx(2 / expected, rel=0.02)
        current = row["id_per_w_ua_um"] * width * 1e-6
        assert row["ft_ghz"] == pytest.approx(expected * current / (2 * math.pi * 10e-15) / 1e9, rel=0.02)
        assert float(ekv_current(row["vgs_v"])) / width * 1e6 == pytest.approx(row["id_per_w_ua_um"], rel=0.02)


def test_pmos_curve_matches_its_mirrored_nmos_curve():
    vgs = np.arange(0.0, 1.32, 0.005)
    nmos = tables.gmid_rows({"vgs": vgs, "id": ekv_current(vgs)}, 1, 1.0, 10.0)
    pmos = tables.gmid_rows({"vgs": -vgs, "id": -ekv_current(vgs)}, -1, 1.0, 10.0)
    assert [row["gm_over_id"] for row in pmos] == pytest.approx([row["gm_over_id"] for row in nmos])
    assert [row["vgs_v"] for row in pmos] == pytest.approx([row["vgs_v"] for row in nmos])


def test_swapped_current_sign_is_rejected():
    vgs = np.arange(0.0, 1.32, 0.005)
    with pytest.raises(tables.TableError):
        tables.gmid_rows({"vgs": vgs, "id": -ekv_current(vgs)}, 1, 0.13, 10.0)
    with pytest.raises(tables.TableError):
        tables.gmid_rows({"vgs": -vgs, "id": ekv_current(vgs)}, -1, 0.13, 10.0)


def test_swapped_gate_sign_is_rejected():
    vgs = np.arange(0.0, 1.32, 0.005)
    with pytest.raises(tables.TableError):
        tables.gmid_rows({"vgs": vgs, "id": -ekv_current(vgs)}, -1, 0.13, 10.0)


def test_model_gm_off_by_two_is_rejected():
    vgs = np.arange(0.0, 1.32, 0.005)
    current = ekv_current(vgs)
    good = np.gradient(current, vgs)
    tables.gmid_rows({"vgs": vgs, "id": current}, 1, 0.13, 10.0, model_gm=good)
    with pytest.raises(tables.TableError):
        tables.gmid_rows({"vgs": vgs, "id": current}, 1, 0.13, 10.0, model_gm=2 * good)


def test_lookup_interpolates_between_rows():
    rows = [{"l_um": 0.13, "id_per_w_ua_um": 10, "vgs_v": 0.5, "gm_over_id": 12, "ft_ghz": 60, "gm_over_gds": 10},
            {"l_um": 0.13, "id_per_w_ua_um": 40, "vgs_v": 0.7, "gm_over_id": 6, "ft_ghz": 100, "gm_over_gds": 8}]
    point = tables.lookup(rows, 0.13, 20)
    assert point["gm_over_id"] == pytest.approx(9)
    with pytest.raises(tables.TableError):
        tables.lookup(rows, 1.0, 20)


# MCML delay

def edge_waveform(time, delay, period=2e-9, first=0.2e-9, tau=10e-12):
    """A differential square wave of tanh edges, its first rising edge at first plus delay."""
    wave = np.full_like(time, -0.4)
    for k, edge in enumerate(np.arange(first + delay, time[-1] + period, period / 2)):
        wave += (0.4 if k % 2 == 0 else -0.4) * (1 + np.tanh((time - edge) / tau))
    return wave


def test_known_delay_is_measured_on_both_edges():
    time = np.arange(0, 5.2e-9, 1e-12)
    source = edge_waveform(time, 0)
    output = edge_waveform(time, 23e-12)
    assert tables.stage_delay(time, source, output, 1e-9) == pytest.approx(23e-12, abs=0.2e-12)


def test_unequal_edges_average():
    time = np.arange(0, 5.2e-9, 1e-12)
    source = edge_waveform(time, 0)
    rise_late = edge_waveform(time, 30e-12)
    fall_late = edge_waveform(time, 10e-12)
    output = np.where(np.mod(time - 0.2e-9, 2e-9) < 1e-9, rise_late, fall_late)
    assert tables.stage_delay(time, source, output, 1e-9) == pytest.approx(20e-12, abs=0.3e-12)


def test_crossing_direction_is_kept():
    time = np.arange(0, 5.2e-9, 1e-12)
    wave = edge_waveform(time, 0)
    rising = tables.crossings(time, wave, 1)
    falling = tables.crossings(time, wave, -1)
    assert rising[0] == pytest.approx(0.2e-9, abs=1e-13)
    assert falling[0] == pytest.approx(1.2e-9, abs=1e-13)


def test_inverted_output_does_not_give_the_true_delay():
    time = np.arange(0, 5.2e-9, 1e-12)
    source = edge_waveform(time, 0)
    output = -edge_waveform(time, 23e-12)
    try:
        delay = tables.stage_delay(time, source, output, 1e-9)
    except tables.TableError:
        return
    assert delay > 0.9e-9


def test_output_that_never_switches_fails():
    time = np.arange(0, 5.2e-9, 1e-12)
    source = edge_waveform(time, 0)
    with pytest.raises(tables.TableError):
        tables.stage_delay(time, source, np.full_like(time, 0.4), 1e-9)
    with pytest.raises(tables.TableError):
        tables.swing(time, np.full_like(time, 1.2), 1e-9)


def test_swing_ignores_overshoot():
    time = np.arange(0, 5.2e-9, 1e-12)
    level = 1.0 + 0.5 * edge_waveform(time, 0)
    level[2300] += 0.05
    assert tables.swing(time, level, 1e-9) == pytest.approx(0.4, abs=1e-3)


# Mismatch

def test_avt_from_pairs_of_known_sigma():
    generator = np.random.default_rng(7)
    differences = generator.normal(0, 0.010, 4000)
    sigma, avt = tables.pelgrom_avt(differences, 2.0, 0.5)
    assert sigma == pytest.approx(10, rel=0.05)
    assert avt == pytest.approx(10, rel=0.05)


def test_pairs_without_mismatch_fail():
    with pytest.raises(tables.TableError):
        tables.pelgrom_avt(np.zeros(40), 2.0, 1.0)
    with pytest.raises(tables.TableError):
        tables.pelgrom_avt(np.ones(5) * 1e-3, 2.0, 1.0)


# ngspice output files

def test_wrdata_file_is_read_by_name(tmp_path):
    path = tmp_path / "sweep.txt"
    write_sweep(path, [(0.0, 1e-9), (0.1, 2e-9), (0.2, 4e-9)])
    data = tables.read_wrdata(path)
    assert data["id"] == pytest.approx([1e-9, 2e-9, 4e-9])
    with pytest.raises(tables.TableError):
        tables.column(data, "gm", path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(tables.TableError):
        tables.read_wrdata(tmp_path / "absent.txt")
    with pytest.raises(tables.TableError):
        tables.read_single_row(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", [
    "",
    "vgs id\n",
    "vgs id\n0.0 1e-9\n",
    "0.0 1e-9\n0.1 2e-9\n0.2 4e-9\n",
    "vgs id\n0.0 1e-9\n0.1\n0.2 4e-9\n",
    "vgs id\n0.0 1e-9\n0.1 nan\n0.2 4e-9\n",
    "vgs id\n0.0 1e-9\n0.1 2e-9x\n0.2 4e-9\n",
])
def test_garbled_sweep_fails(tmp_path, text):
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    with pytest.raises(tables.TableError):
        tables.read_wrdata(path)


@pytest.mark.parametrize("text", [
    "v(a) v(b)\n",
    "v(a) v(b)\n0.5\n",
    "v(a) v(b)\n0.5 0.6\n0.5 0.6\n",
    "v(a) v(b)\n0.5 garbage\n",
])
def test_garbled_operating_point_fails(tmp_path, text):
    path = tmp_path / "pairs.txt"
    path.write_text(text)
    with pytest.raises(tables.TableError):
        tables.read_single_row(path)


def test_missing_log_or_ngspice_error_fails(tmp_path):
    with pytest.raises(tables.TableError):
        tables.check_log(tmp_path)
    (tmp_path / "run.log").write_text("doAnalyses: TRAN:  Timestep too small\n")
    with pytest.raises(tables.TableError):
        tables.check_log(tmp_path)
    (tmp_path / "run.log").write_text("Note: Dynamic gmin stepping completed\n")
    tables.check_log(tmp_path)


def test_table_text_starts_with_generator_and_refuses_a_missing_value():
    text = tables.csv_text(["corner", "delay_ps"], [{"corner": "tt", "delay_ps": 18.25}], "conditions")
    assert text.splitlines()[0] == tables.GENERATOR_LINE
    assert text.splitlines()[2:] == ["corner,delay_ps", "tt,18.25"]
    with pytest.raises(tables.TableError):
        tables.csv_text(["corner", "delay_ps"], [{"corner": "tt"}], "conditions")
