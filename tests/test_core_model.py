"""Known-answer tests of the real-number core and its parameter reader, run in Icarus."""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "tdc_params.sv", ROOT / "model" / "tdc_core_model.sv",
           ROOT / "tests" / "cases" / "model" / "core_probe_tb.sv"]

STAGE_RISE = 30e-12
STAGE_FALL = 28e-12
CLOSER_RISE = 34e-12
CLOSER_FALL = 33e-12
START_DELAY = 150e-12
STOP_DELAY = 85e-12
PRESCALER_DELAY = 200e-12


def parameter_lines(**changes):
    """Lines of a parameter file with distinct rising and falling delays, changed by name."""
    values = {}
    for k in range(6):
        values[f"delay_rise_{k}"] = CLOSER_RISE if k == 0 else STAGE_RISE
        values[f"delay_fall_{k}"] = CLOSER_FALL if k == 0 else STAGE_FALL
        values[f"slope_rise_{k}"] = 9e9
        values[f"slope_fall_{k}"] = -9e9
        values[f"sampler_offset_{k}"] = 0.0
    values.update(prescaler_delay=PRESCALER_DELAY, start_delay=START_DELAY, stop_delay=STOP_DELAY,
                  halt_delay=254e-12, ring_lsb=30e-12)
    values.update(changes)
    return [f"{name} {value!r}" for name, value in values.items() if value is not None]


@pytest.fixture(scope="module")
def probe(tmp_path_factory):
    folder = tmp_path_factory.mktemp("probe")
    binary = folder / "probe.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-s", "core_probe_tb", "-o", str(binary)]
                   + [str(source) for source in SOURCES], check=True)

    def run(lines, stop_after_fs=20e6, params=None):
        if params is None:
            params = folder / "core.params"
            params.write_text("# probe parameters\n" + "\n".join(lines) + "\n")
        result = subprocess.run(["vvp", "-n", str(binary), f"+params={params}", f"+stop_after={stop_after_fs}"],
                                capture_output=True, text=True)
        figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
        return result, figures

    return run


def crossing_fs(c):
    """Time of crossing c of the first lap after phase 0's first crossing, falls first."""
    time = 0.0
    for n in range(1, c + 1):
        k = n % 6
        falling = n % 12 < 6
        time += (CLOSER_FALL if falling else CLOSER_RISE) if k == 0 else (STAGE_FALL if falling else STAGE_RISE)
    return time * 1e15


def stop_for_sample(instant_fs):
    """Stop time after start that clocks the samplers at a time after phase 0's first crossing."""
    return instant_fs + (START_DELAY - STOP_DELAY) * 1e15


def test_period_is_the_sum_of_all_twelve_delays(probe):
    result, figures = probe(parameter_lines())
    assert result.returncode == 0, result.stdout + result.stderr
    assert float(figures["period_fs"]) == pytest.approx(10 * (STAGE_RISE + STAGE_FALL) * 1e15 / 2
                                                        + (CLOSER_RISE + CLOSER_FALL) * 1e15, abs=0.5)
    assert float(figures["first_crossing_fs"]) == pytest.approx(START_DELAY * 1e15, abs=0.5)


def test_ring_halts_high_after_stop(probe):
    result, figures = probe(parameter_lines())
    assert figures["halted_phases"] == "111111"
    assert figures["run"] == "0"
    assert figures["stop_out"] == "1"


def test_prescalers_follow_their_own_edges(probe):
    # B changes d after phase 3 falls and A d after it rises
    result, figures = probe(parameter_lines())
    assert float(figures["b_delay_fs"]) == pytest.approx(PRESCALER_DELAY * 1e15, abs=0.5)
    assert float(figures["a_delay_fs"]) == pytest.approx(PRESCALER_DELAY * 1e15, abs=0.5)


def test_fine_code_one_ps_after_phase_3_falls(probe):
    result, figures = probe(parameter_lines(), stop_after_fs=stop_for_sample(crossing_fs(3) + 1000))
    assert figures["fine"] == "110000"


@pytest.mark.parametrize("offset, fine", [(30e-3, "110000"), (-30e-3, "111000")])
def test_offset_moves_the_fall_against_the_slope(probe, offset, fine):
    # -30 mV over -9 V/ns holds phase 3 positive for 3.3 ps more, +30 mV ends it 3.3 ps sooner
    lines = parameter_lines(sampler_offset_3=offset)
    result, figures = probe(lines, stop_after_fs=stop_for_sample(crossing_fs(3) + 1000))
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["fine"] == fine


@pytest.mark.parametrize("offset, fine", [(30e-3, "000111"), (-30e-3, "001111")])
def test_offset_moves_the_rise_against_the_slope(probe, offset, fine):
    lines = parameter_lines(sampler_offset_3=offset)
    result, figures = probe(lines, stop_after_fs=stop_for_sample(crossing_fs(9) + 1000))
    assert figures["fine"] == fine


def test_stop_with_start_samples_in_the_first_bin(probe):
    result, figures = probe(parameter_lines(), stop_after_fs=1000)
    assert figures["fine"] == "111110"


@pytest.mark.parametrize("lines, message", [
    (parameter_lines(halt_delay=None), "no line for halt_delay"),
    (parameter_lines() + ["delay_rise_6 3e-11"], "unknown parameter delay_rise_6"),
    (parameter_lines() + ["stop_delay 9e-11"], "stop_delay given twice"),
    (parameter_lines() + ["prescaler_delay"], "expected 'name value'"),
    (parameter_lines() + ["start_delay 1.5e-10 s"], "expected 'name value'"),
    (parameter_lines() + ["slope_rise_0 9e9x"], "expected 'name value'"),
    (parameter_lines(delay_rise_2=30.0), "not in s and V"),
    (parameter_lines(slope_fall_4=9e9), "negative falling slope"),
])
def test_bad_parameter_file_stops_the_run(probe, lines, message):
    result, figures = probe(lines)
    assert result.returncode != 0
    assert message in result.stdout + result.stderr
    assert "period_fs" not in figures


def test_missing_parameter_file_stops_the_run(probe, tmp_path):
    result, figures = probe(None, params=tmp_path / "none.params")
    assert result.returncode != 0
    assert "cannot open" in result.stdout + result.stderr
