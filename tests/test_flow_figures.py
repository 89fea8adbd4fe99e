"""Tests of the flow figures."""

import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("figures", ROOT / "flow" / "figures.py")
figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(figures)
ReportError = figures.ReportError

# Trimmed copies of the reports of one routed run of the flow. timing_ticks_only.rpt comes from the
# same routed design timed with an SDC that declares the ticks and no ripple clocks.
FIXTURES = ROOT / "tests" / "fixtures" / "flow"
CASES = ROOT / "tests" / "cases" / "flow"


def text(name, folder=FIXTURES):
    return (folder / name).read_text()


def run_folder(tmp_path, route="route.log", drc="5_route_drc.rpt", extract="extract.log",
               slow=None, fast=None, power=None):
    """A flow's log folder, DRC report and report folder, from fixtures unless given."""
    logs, reports = tmp_path / "logs", tmp_path / "reports"
    logs.mkdir()
    reports.mkdir()
    source = {name: CASES if (CASES / name).exists() else FIXTURES for name in (route, drc, extract)}
    shutil.copy(source[route] / route, logs / "5_2_route.log")
    shutil.copy(source[drc] / drc, tmp_path / "drc.rpt")
    shutil.copy(source[extract] / extract, reports / "extract.log")
    (reports / "timing_slow.rpt").write_text(slow if slow is not None else text("timing_slow.rpt"))
    (reports / "timing_fast.rpt").write_text(fast if fast is not None else text("timing_fast.rpt"))
    (reports / "power.rpt").write_text(power if power is not None else text("power.rpt"))
    return ["--logs", str(logs), "--drc", str(tmp_path / "drc.rpt"), "--reports", str(reports)]


def printed(capsys):
    values = {}
    for line in capsys.readouterr().out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return values


def with_slacks(report, setup, hold):
    report = report.replace("worst slack max 0.7673", f"worst slack max {setup}")
    report = report.replace("worst slack min 0.2803", f"worst slack min {hold}")
    return report.replace("worst slack max 1.1067", f"worst slack max {setup}").replace(
        "worst slack min 0.1176", f"worst slack min {hold}")


# whole run
def test_routed_run(tmp_path, capsys):
    print("flow figures of the routed run")
    figures.main(run_folder(tmp_path))
    values = printed(capsys)
    assert values == {"violations": 0, "slack_slow_ns": 0.2803, "slack_fast_ns": 0.1176,
                      "unconstrained_endpoints": 0, "logic_power_mw": pytest.approx(2.857)}


def test_violations_add_route_and_antennas(tmp_path, capsys):
    print("two route and three antenna violations")
    figures.main(run_folder(tmp_path, route="route_two.log", drc="drc_two.rpt", extract="extract_three.log"))
    assert printed(capsys)["violations"] == 5


def test_route_log_and_report_disagree(tmp_path):
    print("route log and DRC report disagree")
    with pytest.raises(ReportError, match="DRC report"):
        figures.main(run_folder(tmp_path, route="route_two.log"))


def test_ticks_only_leaves_ripple_unconstrained(tmp_path, capsys):
    print("ticks without ripple clocks")
    figures.main(run_folder(tmp_path, slow=text("timing_ticks_only.rpt")))
    assert printed(capsys)["unconstrained_endpoints"] == 47


# slack
@pytest.mark.parametrize("setup, hold, worst", [(-0.1234, 0.5, -0.1234), (0.5, -0.0321, -0.0321),
                                                (0.3, 0.2, 0.2), (0.2, 0.3, 0.2)])
def test_worst_of_setup_and_hold(tmp_path, capsys, setup, hold, worst):
    print(f"setup {setup} and hold {hold}")
    figures.main(run_folder(tmp_path, slow=with_slacks(text("timing_slow.rpt"), setup, hold)))
    values = printed(capsys)
    assert values["slack_slow_ns"] == worst
    assert values["slack_fast_ns"] == 0.1176


def test_corners_stay_apart(tmp_path, capsys):
    print("fast corner worse than slow")
    figures.main(run_folder(tmp_path, fast=with_slacks(text("timing_fast.rpt"), 0.9, -0.05)))
    values = printed(capsys)
    assert (values["slack_slow_ns"], values["slack_fast_ns"]) == (0.2803, -0.05)


@pytest.mark.parametrize("change", [("worst slack min 0.2803\n", ""),
                                    ("worst slack max 0.7673", "worst slack max INF"),
                                    ("worst slack max 0.7673", "worst slack max 1e+30"),
                                    ("worst slack min 0.2803", "worst slack min 0.2803\nworst slack min 0.1")])
def test_slack_garbled(change):
    print(f"slack report changed: {change}")
    with pytest.raises(ReportError):
        figures.worst_slacks(text("timing_slow.rpt").replace(*change))


# unconstrained endpoints
def test_unconstrained_counts_endpoints_and_unclocked_registers():
    print("24 unclocked register pins and 23 unconstrained endpoints")
    assert figures.unconstrained_endpoints(text("timing_ticks_only.rpt")) == 47


@pytest.mark.parametrize("change", [("check_setup end\n", ""),
                                    ("There are 23 unconstrained", "There are 24 unconstrained"),
                                    ("Warning: There are 24 unclocked", "Warning: There are 24 odd"),
                                    ("check_setup begin\n", "check_setup begin\nsomething else\n")])
def test_check_setup_garbled(change):
    print(f"check_setup section changed: {change}")
    with pytest.raises(ReportError):
        figures.unconstrained_endpoints(text("timing_ticks_only.rpt").replace(*change))


def test_generated_clock_without_source_fails():
    print("generated clock not connected")
    report = text("timing_slow.rpt").replace(
        "check_setup end", "Warning: There is 1 generated clock not connected to a clock source.\n"
        "  ripple_a3\ncheck_setup end")
    with pytest.raises(ReportError, match="generated clock"):
        figures.unconstrained_endpoints(report)


# parasitics
def test_dummy_loads_may_lack_wiring():
    print("clock tree dummy loads unannotated")
    figures.check_annotation(text("timing_slow.rpt"))


@pytest.mark.parametrize("change", [("Found 3 unannotated drivers.\n clkload0/Y",
                                     "Found 4 unannotated drivers.\n _0412_/Y\n clkload0/Y"),
                                    ("Found 3 unannotated", "Found 2 unannotated"),
                                    ("Found 0 partially", "Found 1 partially"),
                                    ("Found 0 partially unannotated drivers.\n", "")])
def test_missing_wiring_fails(change):
    print(f"annotation changed: {change}")
    with pytest.raises(ReportError):
        figures.check_annotation(text("timing_slow.rpt").replace(*change))


# route and antennas
def test_route_violations_from_last_pass():
    print("last detailed-route pass")
    assert figures.route_violations(text("route.log")) == 0
    assert figures.route_violations(text("route_two.log", CASES)) == 2


def test_unfinished_route_fails():
    print("route without its end")
    with pytest.raises(ReportError, match="does not finish"):
        figures.route_violations(text("route_unfinished.log", CASES))


def test_drc_entries():
    print("DRC report entries")
    assert figures.drc_entries(text("5_route_drc.rpt")) == 0
    assert figures.drc_entries(text("drc_two.rpt", CASES)) == 2


@pytest.mark.parametrize("log", ["", "[INFO ANT-0002] Found 0 net violations.\n" * 2])
def test_antenna_count_garbled(log):
    print("antenna count missing or twice")
    with pytest.raises(ReportError):
        figures.antenna_violations(log)


# power
def test_power_total_in_watts():
    print("total power of the typical report")
    assert figures.total_power_w(text("power.rpt")) == pytest.approx(2.8573e-3)


@pytest.mark.parametrize("change", [("Power (Watts)", "Power (mW)"),
                                    ("2.8573e-03 100.0%", "5.7146e-03 100.0%"),
                                    ("Total  ", "Sum    ")])
def test_power_garbled(change):
    print(f"power report changed: {change}")
    with pytest.raises(ReportError):
        figures.total_power_w(text("power.rpt").replace(*change))


def test_missing_report_fails(tmp_path):
    print("power report missing")
    arguments = run_folder(tmp_path)
    (tmp_path / "reports" / "power.rpt").unlink()
    with pytest.raises(ReportError, match="missing"):
        figures.main(arguments)
