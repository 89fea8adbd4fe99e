"""Tests of the model bench's measurements."""

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

from tools import measure
from tools.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "model" / "bench.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)
STANDIN = [sys.executable, str(ROOT / "tests" / "cases" / "model_sweep_standin.py")]


def params(stage=30e-12, closer=34e-12):
    """A full parameter set with the given stage and closer delays on both edges."""
    values = {name: 1e-12 for name in bench.param_names()}
    for k in range(6):
        for edge in ("rise", "fall"):
            values[f"delay_{edge}_{k}"] = closer if k == 0 else stage
        values[f"slope_rise_{k}"] = 8e9
        values[f"slope_fall_{k}"] = -8e9
        values[f"sampler_offset_{k}"] = 0.0
    return values


# crossings and delays

def test_slopes_of_a_known_sine():
    time = np.linspace(0, 2e-9, 4001)
    signal = 0.2 * np.sin(2 * np.pi * time / 400e-12 + 0.1)
    rising = measure.crossing_slopes(time, signal, edge="rise")
    falling = measure.crossing_slopes(time, signal, edge="fall")
    assert rising == pytest.approx(0.2 * 2 * np.pi / 400e-12, rel=1e-3)
    assert falling == pytest.approx(-0.2 * 2 * np.pi / 400e-12, rel=1e-3)
    assert rising.size == measure.crossings(time, signal, edge="rise").size


def test_causal_delays_pair_each_effect_with_its_cause():
    causes = np.array([1.0, 3.0, 2.0]) * 1e-9
    effects = np.array([1.03, 2.03, 3.05]) * 1e-9
    assert measure.causal_delays(causes, effects, 0.5e-9) == pytest.approx([30e-12, 30e-12, 50e-12])


def test_causal_delays_fail_without_a_cause():
    with pytest.raises(MeasureError):
        measure.causal_delays([1e-9], [0.5e-9], 1e-9)
    with pytest.raises(MeasureError):
        measure.causal_delays([1e-9], [2.5e-9], 1e-9)
    with pytest.raises(MeasureError):
        measure.causal_delays([], [1e-9], 1e-9)


def test_first_effects_take_the_next_change():
    changes = [0.5e-9, 1.2e-9, 2.25e-9, 2.4e-9]
    assert measure.first_effects([1.0e-9, 2.0e-9], changes, 0.5e-9) == pytest.approx([0.2e-9, 0.25e-9])


def test_first_effects_fail_on_a_missing_change():
    with pytest.raises(MeasureError):
        measure.first_effects([1.0e-9, 3.0e-9], [1.2e-9], 1e-9)
    with pytest.raises(MeasureError):
        measure.first_effects([1.0e-9], [2.5e-9], 1e-9)


def test_steady_delays_skip_the_first_cycle():
    causes = np.array([0.0, 1.0, 2.0, 3.0]) * 1e-9
    effects = causes + np.array([40e-12, 30e-12, 30e-12, 30e-12])
    delay, spread = bench.steady_delays(causes, effects, 1e-9)
    assert delay == pytest.approx(30e-12)
    assert spread == pytest.approx(0, abs=1e-18)


def test_edges_count_both_ways():
    time = np.linspace(0, 4e-9, 4001)
    signal = np.sin(2 * np.pi * time / 1e-9 + 0.3)
    found = bench.edges(time, signal, 4)
    assert found["fall"][0] == pytest.approx((np.pi - 0.3) / (2 * np.pi) * 1e-9, rel=1e-4)
    assert found["rise"][0] == pytest.approx(found["fall"][0] + 0.5e-9, rel=1e-4)
    with pytest.raises(MeasureError):
        bench.edges(time, signal, 3)


def test_ring_lsb_from_rises():
    rises = 0.3e-9 + 360e-12 * np.arange(14)
    assert bench.ring_lsb(rises) == pytest.approx(30e-12)
    with pytest.raises(MeasureError):
        bench.ring_lsb(rises[:bench.RING_LAST_RISE - 1])


# agreement

def test_lsb_error_sign_in_both_orders():
    assert bench.lsb_error_pct(31e-12, 30e-12) == pytest.approx(10 / 3)
    assert bench.lsb_error_pct(30e-12, 31e-12) == pytest.approx(-100 / 31)
    assert bench.lsb_error_pct(60e-12, 30e-12) == pytest.approx(100)
    with pytest.raises(MeasureError):
        bench.lsb_error_pct(30e-12, 0)


# parameter file and runner

def test_params_round_trip(tmp_path):
    values = params()
    bench.write_params(tmp_path / "a.params", values, ["test"])
    text = (tmp_path / "a.params").read_text()
    assert text.startswith("# test\n")
    assert bench.read_params(tmp_path / "a.params") == pytest.approx(values)


def test_params_missing_or_garbled_fail(tmp_path):
    values = params()
    del values["halt_delay"]
    with pytest.raises(MeasureError):
        bench.write_params(tmp_path / "a.params", values, [])
    values = params() | {"halt_delay": float("nan")}
    with pytest.raises(MeasureError):
        bench.write_params(tmp_path / "a.params", values, [])
    bench.write_params(tmp_path / "b.params", params(), [])
    good = (tmp_path / "b.params").read_text()
    for bad in (good.replace("halt_delay", "halt_dela"), good.replace("\nhalt_delay", "\n#halt_delay"),
                good + "ring_lsb 3e-11\n", good.replace("ring_lsb ", "ring_lsb x")):
        (tmp_path / "c.params").write_text(bad)
        with pytest.raises(MeasureError):
            bench.read_params(tmp_path / "c.params")
    with pytest.raises(MeasureError):
        bench.read_params(tmp_path / "none.params")


def test_runner_figures_read_once():
    found = bench.read_runner("note\nmodel_lsb_ps = 30.5\ninl_lsb = 0.25\ninl_mismatch_lsb = 0.5\n")
    assert found == {"model_lsb_ps": 30.5, "inl_lsb": 0.25, "inl_mismatch_lsb": 0.5}
    for text in ("model_lsb_ps = 30.5\ninl_lsb = 0.25\n", "model_lsb_ps = x\ninl_lsb = 0\ninl_mismatch_lsb = 0\n",
                 "model_lsb_ps = 1\nmodel_lsb_ps = 2\ninl_lsb = 0\ninl_mismatch_lsb = 0\n",
                 "model_lsb_ps = nan\ninl_lsb = 0\ninl_mismatch_lsb = 0\n"):
        with pytest.raises(MeasureError):
            bench.read_runner(text)


def test_standin_runner_sums_the_delays(tmp_path):
    bench.write_params(tmp_path / "a.params", params(stage=30e-12, closer=36e-12), [])
    found = bench.run_model(tmp_path / "a.params", tmp_path / "out", STANDIN)
    assert found["model_lsb_ps"] == pytest.approx((5 * 30 + 36) / 6)
    assert found["inl_lsb"] == 0


def test_failing_runner_fails(tmp_path):
    (tmp_path / "a.params").write_text("delay_rise_0 x\n")
    with pytest.raises(MeasureError):
        bench.run_model(tmp_path / "a.params", tmp_path / "out", STANDIN)


# netlist and logs

ROUTE = """* ring_routes, extracted by Magic
.subckt ring_routes ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n ph4p ph4n ph5p ph5n vbn vbp vdd vss
Cw0 ph0n ph0p 0.4e-15
Cw1 ph0p untied_substrate 2e-15
Cw2 ph0n vss 2.5e-15
Cw3 ph0p vdd 0.1e-15
""" + "".join(f"Cw{4 + k} ph{k // 2 + 1}{'pn'[k % 2]} 0 {1 + k}e-15\n" for k in range(10)) + """.ends ring_routes
.subckt other ph0p ph0n
Cw0 ph0p 0 9e-15
.ends other
"""


def test_route_capacitance_sums_each_wire():
    found = bench.route_capacitance(ROUTE)
    assert found["ph0p"] == pytest.approx(2.5e-15)
    assert found["ph0n"] == pytest.approx(2.9e-15)
    assert found["ph1p"] == pytest.approx(1e-15)
    assert found["ph5n"] == pytest.approx(10e-15)


def test_route_capacitance_missing_fails():
    with pytest.raises(MeasureError):
        bench.route_capacitance(ROUTE.replace("ring_routes", "ring_route"))
    with pytest.raises(MeasureError):
        bench.route_capacitance(ROUTE.replace("Cw13 ph5n 0", "Cw13 vdd 0"))


def sampler_log(unfinished=0, drop=None):
    resolution = (bench.SEARCH_TO - bench.SEARCH_FROM) / 2 ** bench.SEARCH_STEPS
    lines = []
    for k in range(6):
        low = -0.2e-3 + k * 1e-3
        if k != drop:
            lines += [f"search_low{k} = {low:.9e}", f"search_high{k} = {low + resolution:.9e}"]
    return "\n".join(lines + [f"unfinished_decisions = {unfinished}"]) + "\n"


def test_sampler_offsets_from_brackets():
    resolution = (bench.SEARCH_TO - bench.SEARCH_FROM) / 2 ** bench.SEARCH_STEPS
    offsets = bench.sampler_offsets(sampler_log())
    assert offsets["sampler_offset_0"] == pytest.approx(-0.2e-3 + resolution / 2)
    assert offsets["sampler_offset_5"] == pytest.approx(4.8e-3 + resolution / 2)


def test_sampler_unfinished_or_missing_fails():
    with pytest.raises(MeasureError):
        bench.sampler_offsets(sampler_log(unfinished=1))
    with pytest.raises(MeasureError):
        bench.sampler_offsets(sampler_log(drop=3))
    with pytest.raises(MeasureError):
        bench.sampler_offsets(sampler_log().replace("unfinished_decisions = 0\n", ""))


def test_ngspice_problems_found_and_figures_passed():
    for line in ("Error: no such vector v(x)", "doAnalyses: Timestep too small", "Warning: IC on non-existent node a",
                 "ERROR: simulation(s) aborted"):
        assert bench.NGSPICE_PROBLEMS.search(f"start\n{line}\n")
    for line in ("error_lsb = 0.3", "Note: trtol 7", "lsb_error_pct = 1.2"):
        assert not bench.NGSPICE_PROBLEMS.search(f"start\n{line}\n")


def test_ring_delays_by_position():
    period, start = 360e-12, 1e-9
    steps = [34e-12, 30e-12, 29e-12, 29e-12, 29e-12, 29e-12]
    rises, falls, at = {}, {}, start
    # phase 0 falls after phase 5 rises, and so on round the ring for four periods
    times = {k: {"rise": [], "fall": []} for k in range(6)}
    edge = "rise"
    for turn in range(8):
        for k in range(6):
            at += steps[k]
            out = edge if k else ("fall" if edge == "rise" else "rise")
            times[k][out].append(at)
            edge = out
    phases = {k: {e: np.array(v) for e, v in times[k].items()} for k in range(6)}
    delays = bench.ring_delays(phases, start + period, start + 3 * period, period)
    assert delays["delay_rise_0"] == pytest.approx(34e-12)
    assert delays["delay_fall_0"] == pytest.approx(34e-12)
    assert delays["delay_fall_1"] == pytest.approx(30e-12)
    assert delays["delay_rise_5"] == pytest.approx(29e-12)
