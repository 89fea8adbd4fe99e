#!/usr/bin/env python3
"""Model bench"""

import argparse
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tools import measure  # noqa: E402
from tools.measure import MeasureError  # noqa: E402

FIXTURES = ROOT / "model" / "fixtures"

# fixture source: cycles of the square wave, the first of which only settles the chain
SOURCE_PERIOD = 360e-12
SOURCE_START = 0.2e-9
CYCLES = 3

# start and stop fixture
STOP_AT = 0.8e-9
HALT_FIRST = 0.4e-9

# sampler offset search, as in the fine_dnl bench but off centre, so that no step decides a zero input
SEARCH_FROM = -0.0503
SEARCH_TO = 0.0497
SEARCH_STEPS = 6

# Read the ring's period over six cycles after two, where the ring bench takes ten, to save time.
# At tt the two agree within 0.002 %.
RING_STOP = 4.4e-9
RING_FIRST_RISE = 3
RING_LAST_RISE = 9

NGSPICE_PROBLEMS = re.compile(
    r"(?im)^\s*(error|fatal)\b(?!\s*=)|error:|simulation\(s\) aborted|timestep too small|no such vector|"
    r"unable to open|undefined parameter|is not a valid|too (few|many) parameters|ic on non-existent node|"
    r"could not find a valid modelname|can't find|unknown subckt")
RUNNER_FIGURES = ("model_lsb_ps", "inl_lsb", "inl_mismatch_lsb")


def param_names():
    names = []
    for kind in ("delay", "slope"):
        for k in range(6):
            names += [f"{kind}_rise_{k}", f"{kind}_fall_{k}"]
    names += [f"sampler_offset_{k}" for k in range(6)]
    return names + ["prescaler_delay", "start_delay", "stop_delay", "halt_delay", "ring_lsb"]


# parameter file and runner

def write_params(path, values, comments):
    """Write the parameter file, every name once, in SI units."""
    names = param_names()
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"no value for {', '.join(missing)}")
    extra = [name for name in values if name not in names]
    if extra:
        raise MeasureError(f"unknown parameters {', '.join(extra)}")
    for name in names:
        if not math.isfinite(values[name]):
            raise MeasureError(f"{name} is not finite")
    lines = [f"# {comment}" for comment in comments] + [f"{name} {values[name]:.9e}" for name in names]
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    """Read a parameter file back; a missing, repeated, unknown or garbled line fails."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        fields = text.split()
        if len(fields) != 2 or fields[0] not in param_names() or fields[0] in values:
            raise MeasureError(f"{path}:{number}: not a parameter line: {line}")
        try:
            values[fields[0]] = float(fields[1])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {fields[1]}") from None
        if not math.isfinite(values[fields[0]]):
            raise MeasureError(f"{path}:{number}: not finite: {fields[1]}")
    missing = [name for name in param_names() if name not in values]
    if missing:
        raise MeasureError(f"{path}: no value for {', '.join(missing)}")
    return values


def read_runner(text):
    """The runner's figures, each printed once as 'name = number'."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match and match[1] in RUNNER_FIGURES:
            if match[1] in found:
                raise MeasureError(f"the runner printed {match[1]} twice")
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise MeasureError(f"the runner printed {match[1]} as {match[2]}") from None
            if not math.isfinite(found[match[1]]):
                raise MeasureError(f"the runner printed {match[1]} as {match[2]}")
    missing = [name for name in RUNNER_FIGURES if name not in found]
    if missing:
        raise MeasureError(f"the runner printed no {', '.join(missing)}")
    return found


def lsb_error_pct(model_lsb, ring_lsb):
    """Signed error of the model's LSB against the ring's, in percent of the ring's."""
    if not (ring_lsb > 0 and model_lsb > 0):
        raise MeasureError("both LSBs must be positive")
    return 100 * (model_lsb - ring_lsb) / ring_lsb


def run_model(params, out, command=None):
    command = command or ["make", "-s", "-C", str(ROOT / "model"), "sweep"]
    out.mkdir(parents=True, exist_ok=True)
    try:
        done = subprocess.run([*command, f"PARAMS={params}", f"OUT={out}"], capture_output=True, text=True,
                              timeout=120)
    except subprocess.TimeoutExpired:
        raise MeasureError("the model's runner took over 2 minutes") from None
    (out / "sweep.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise MeasureError(f"the model's runner failed with exit code {done.returncode}, see {out / 'sweep.log'}")
    return read_runner(done.stdout)


# routes

ROUTE_WIRES = [f"ph{k}{pol}" for k in range(6) for pol in "pn"]


def route_capacitance(netlist):
    """Capacitance of each phase wire of the extracted ring_routes cell to everything else, in F."""
    match = re.search(r"(?ims)^\.subckt\s+ring_routes\s+(.*?)$(.*?)^\.ends", netlist)
    if not match:
        raise MeasureError("the netlist holds no ring_routes")
    total = dict.fromkeys(ROUTE_WIRES, 0.0)
    for line in match[2].splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[0][0] in "cC":
            try:
                farads = float(fields[3])
            except ValueError:
                raise MeasureError(f"ring_routes: unreadable capacitor {line}") from None
            for node in {fields[1], fields[2]} & set(total):
                total[node] += farads
    if not all(farads > 0 for farads in total.values()):
        raise MeasureError(f"ring_routes has no capacitance on {', '.join(w for w, f in total.items() if f <= 0)}")
    return total


# ngspice

class Simulator:
    def __init__(self, folder, header, netlist, step):
        self.folder, self.header, self.netlist, self.step = folder, header, netlist, step

    def run(self, name, title, parts, params, control):
        """Run one deck in the run folder and return its log; any ngspice error fails."""
        lines = [f"bodring model bench, {title}", f'.include "{self.header}"', f'.include "{self.netlist}"']
        lines += [f'.include "{ROOT / part}"' for part in parts]
        lines += [f".param {key}={value:.9g}" for key, value in params.items()]
        lines += [".control", *control, ".endc", ".end"]
        deck = self.folder / f"{name}.sp"
        deck.write_text("\n".join(lines) + "\n")
        start, minutes = time.monotonic(), 3 * max(1, 1e-12 / self.step)
        try:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True, text=True,
                                  timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            raise MeasureError(f"{name}: ngspice took over {minutes:.0f} minutes") from None
        log = done.stdout + done.stderr
        (self.folder / f"{name}.log").write_text(log)
        problem = NGSPICE_PROBLEMS.search(log)
        if done.returncode != 0 or problem:
            reason = problem[0].strip() if problem else f"exit code {done.returncode}"
            raise MeasureError(f"{name}: ngspice failed ({reason}), see {self.folder / name}.log")
        print(f"model bench: {name} ran in {time.monotonic() - start:.0f} s", flush=True)
        return log

    def waveforms(self, name, title, parts, params, vectors, stop):
        """Run a transient at the bench's step limit and read the vectors back."""
        out, stop = f"{name}.txt", float(f"{stop:.6g}")
        control = ["set wr_vecnames", "set wr_singlescale", "set numdgt=12", "save " + " ".join(vectors),
                   f"tran {self.step:.6g} {stop:.6g}", f"wrdata {out} " + " ".join(vectors)]
        self.run(name, title, parts, params, control)
        data = measure.read_wrdata(self.folder / out)
        if data["time"][-1] < stop * (1 - 1e-6):
            raise MeasureError(f"{name}: the transient ended at {data['time'][-1]:.4e} s, before {stop:.4e} s")
        return data


def differential(data, p, n):
    return data[f"v({p})"] - data[f"v({n})"]


def edges(time, signal, count, level=0.0):
    """Rising and falling crossings, exactly count of each."""
    found = {edge: measure.crossings(time, signal, level, edge) for edge in ("rise", "fall")}
    for edge, times in found.items():
        if times.size != count:
            raise MeasureError(f"{times.size} {edge} crossings where {count} were expected")
    return found


def steady_delays(cause, effect, period):
    """Mean delay over the cycles after the first, and their spread."""
    delays = measure.causal_delays(cause, effect, period / 2)[1:]
    return float(np.mean(delays)), float(np.ptp(delays))


# fixtures

def chain_fixture(sim, name, cells, period):
    """Run a chain fixture and return each phase's crossings and its slopes at them."""
    stop = SOURCE_START + CYCLES * period + 0.3e-9
    phases = [phase for phase, _ in cells]
    vectors = [f"v({pol}{phase})" for phase in phases for pol in "pn"]
    extra = [f"v({node})" for _, nodes in cells for node in nodes]
    parts = ["spice/phase_load.sp", "spice/prescaler.sp", "model/fixtures/bias.inc", "model/fixtures/source.inc",
             f"model/fixtures/{name}.inc"]
    data = sim.waveforms(name, f"{name} fixture", parts, {"period": period}, vectors + extra + ["v(vbn)", "v(vbp)"], stop)
    time_axis = data["time"]
    report_bias(f"{name} fixture", data, "", SOURCE_START + period, stop)
    crossings, slopes = {}, {}
    for phase in phases:
        signal = differential(data, f"p{phase}", f"n{phase}")
        crossings[phase] = edges(time_axis, signal, CYCLES)
        slopes[phase] = {edge: float(np.mean(measure.crossing_slopes(time_axis, signal, 0, edge)[1:]))
                         for edge in ("rise", "fall")}
    return data, crossings, slopes


def report_bias(what, data, prefix, start, stop):
    """Print the mean tail and load bias over a window, for the error budget."""
    inside = (data["time"] >= start) & (data["time"] <= stop)
    means = [np.trapezoid(data[f"v({prefix}{net})"][inside], data["time"][inside]) / (stop - start) for net in ("vbn", "vbp")]
    print(f"model bench: {what} mean vbn {means[0]:.5f} V, vbp {means[1]:.5f} V", flush=True)


def closer_fixture(sim, period):
    """Closer (phase 0) and the stage after it (phase 1), driven by stages 4 and 5."""
    _, crossings, slopes = chain_fixture(sim, "closer", [(5, []), (0, []), (1, [])], period)
    values, spreads = {}, []
    for position, cause, invert in ((0, 5, True), (1, 0, False)):
        for edge, other in (("rise", "fall"), ("fall", "rise")):
            source = crossings[cause][other if invert else edge]
            delay, spread = steady_delays(source, crossings[position][edge], period)
            values[f"delay_{edge}_{position}"] = delay
            values[f"slope_{edge}_{position}"] = slopes[position][edge]
            spreads.append(spread)
    return values, max(spreads)


def stage_fixture(sim, period):
    """Stages 2 to 5 in their places, with the counting path on stage 3's tap; gives positions 2 to 5 and d."""
    bits = ["a0p", "a0n", "a1p", "a1n", "b0p", "b0n", "b1p", "b1n"]
    data, crossings, slopes = chain_fixture(sim, "stage", [(0, []), (1, []), (2, []), (3, bits), (4, []), (5, [])], period)
    values, spreads = {}, []
    for position in range(1, 6):
        for edge in ("rise", "fall"):
            delay, spread = steady_delays(crossings[position - 1][edge], crossings[position][edge], period)
            values[f"delay_{edge}_{position}"] = delay
            values[f"slope_{edge}_{position}"] = slopes[position][edge]
            spreads.append(spread)
    # Stage 1 follows the closer in the ring, so its figures come from the closer fixture.
    print("model bench: stage fixture delays (ps) " + ", ".join(
        f"{1e12 * values[f'delay_rise_{k}']:.3f}/{1e12 * values[f'delay_fall_{k}']:.3f}" for k in range(1, 6)), flush=True)
    values = {name: value for name, value in values.items() if not name.endswith("_1")}

    # first state change of A after each rising stage-3 crossing, of B after each falling one
    delays = []
    for counter, edge in (("a", "rise"), ("b", "fall")):
        changes = np.concatenate([measure.crossings(data["time"], differential(data, f"{counter}{bit}p", f"{counter}{bit}n"),
                                                    0, way) for bit in "01" for way in ("rise", "fall")])
        delays += list(measure.first_effects(crossings[3][edge][1:], changes, period))
    values["prescaler_delay"] = float(np.mean(delays))
    return values, max(spreads)


def start_stop_fixture(sim, vdd, period):
    """Start to phase 0's first crossing, stop to the sampler clock, and stop to run falling."""
    # Place a halt_phase rise half a period after the stop, the middle of the waits that a stop can meet.
    halt_at = STOP_AT + period / 2
    halt_at -= math.floor((halt_at - HALT_FIRST) / period) * period
    stop = STOP_AT + period / 2 + 0.3e-9
    vectors = ["v(start)", "v(stop)", "v(run)", "v(clk_s)", "v(p0)", "v(n0)"]
    parts = ["spice/phase_load.sp", "model/fixtures/bias.inc", "model/fixtures/start_stop.inc"]
    data = sim.waveforms("start_stop", "start and stop fixture", parts,
                         {"stop_at": STOP_AT, "halt_at": halt_at, "period": period}, vectors, stop)
    time_axis = data["time"]
    start_edge = measure.crossings(time_axis, data["v(start)"], vdd / 2, "rise")
    stop_edge = measure.crossings(time_axis, data["v(stop)"], vdd / 2, "rise")
    run = edges(time_axis, data["v(run)"], 1, vdd / 2)
    clock = measure.crossings(time_axis, data["v(clk_s)"], vdd / 2, "rise")
    phase0 = np.sort(np.concatenate([measure.crossings(time_axis, differential(data, "p0", "n0"), 0, edge)
                                     for edge in ("rise", "fall")]))
    if start_edge.size != 1 or stop_edge.size != 1 or clock.size != 1:
        raise MeasureError("start_stop: start, stop or the sampler clock did not switch exactly once")
    if not start_edge[0] < run["rise"][0] < stop_edge[0] < run["fall"][0]:
        raise MeasureError("start_stop: run did not rise after start and fall after stop")
    if np.any(phase0 < start_edge[0]):
        raise MeasureError("start_stop: phase 0 crossed before start")
    return {
        "start_delay": float(measure.first_effects(start_edge, phase0, 1e-9)[0]),
        "stop_delay": float(measure.first_effects(stop_edge, clock, 1e-9)[0]),
        "halt_delay": float(measure.first_effects(stop_edge, run["fall"], 2 * period)[0]),
    }


def sampler_fixture(sim):
    """Input offset of each of six samplers by a six-step search, the decision read 2 ns after the clock."""
    control = [
        "setplot const",
        f"let low = vector(6) * 0 + {SEARCH_FROM}",
        f"let high = vector(6) * 0 + {SEARCH_TO}",
        "let unfinished_decisions = 0",
        "let step = 0",
        f"while step < {SEARCH_STEPS}",
        "  let middle = (low + high) / 2",
        "  foreach k 0 1 2 3 4 5",
        "    let value = middle[$k]",
        "    alterparam vin$k=$&value",
        "  end",
        "  reset",
        "  save v(vdd) " + " ".join(f"v(q{k}) v(qb{k}) v(xo{k}.yn) v(xo{k}.yp)" for k in range(6)),
        "  tran 2p 2.5n 0 20p",
        "  let last = length(time) - 1",
        "  let full = 0.9 * v(vdd)[0]",
        "  if time[last] < 2.49n",
        "    let unfinished_decisions = unfinished_decisions + 6",
        "  end",
        "  let decision = vector(6)",
        *(f"  let decision[{k}] = v(xo{k}.yn)[last] - v(xo{k}.yp)[last]" for k in range(6)),
        "  foreach k 0 1 2 3 4 5",
        "    let latched = v(q$k)[last] - v(qb$k)[last]",
        "    if (abs(decision[$k]) < full) | (decision[$k] * latched <= 0)",
        "      let unfinished_decisions = unfinished_decisions + 1",
        "    end",
        "    if decision[$k] > 0",
        "      let high[$k] = middle[$k]",
        "    else",
        "      let low[$k] = middle[$k]",
        "    end",
        "  end",
        "  let step = step + 1",
        "end",
        "foreach k 0 1 2 3 4 5",
        "  let search_low$k = low[$k]",
        "  let search_high$k = high[$k]",
        "  print search_low$k",
        "  print search_high$k",
        "end",
        "print unfinished_decisions",
    ]
    params = {f"vin{k}": 0.0 for k in range(6)} | {"clock_at": 0.5e-9}
    log = sim.run("sampler", "sampler fixture", ["model/fixtures/sampler.inc"], params, control)
    return sampler_offsets(log)


def sampler_offsets(log):
    """Offsets from the search's last brackets in an ngspice log."""
    unfinished = re.findall(r"(?m)^\s*unfinished_decisions\s*=\s*(\S+)", log)
    if len(unfinished) != 1 or float(unfinished[0]) != 0:
        raise MeasureError(f"sampler: unfinished decisions {unfinished}")
    brackets = {}
    for end, k, value in re.findall(r"(?m)^\s*search_(low|high)(\d)\s*=\s*(\S+)", log):
        brackets[(end, int(k))] = float(value)
    offsets = {}
    for k in range(6):
        if ("low", k) not in brackets or ("high", k) not in brackets:
            raise MeasureError(f"sampler: no bracket for sampler {k}")
        offsets[f"sampler_offset_{k}"] = measure.search_offset(brackets[("low", k)], brackets[("high", k)], SEARCH_FROM,
                                                               SEARCH_TO, (SEARCH_TO - SEARCH_FROM) / 2 ** SEARCH_STEPS)
    return offsets


def ring_fixture(sim):
    """LSB of the extracted ring in the ring bench's fixture, the converter's core, and its delays by position."""
    parts = ["spice/tdc_core.sp", "spice/phase_load.sp", "spice/prescaler.sp", "benches/ring_fixture.inc"]
    vectors = [f"v(xcore.{pol}{k})" for k in range(6) for pol in "pn"] + ["v(xcore.vbn)", "v(xcore.vbp)"]
    data = sim.waveforms("ring", "ring", parts, {}, vectors, RING_STOP)
    time_axis = data["time"]
    phases = {k: {edge: measure.crossings(time_axis, differential(data, f"xcore.p{k}", f"xcore.n{k}"), 0, edge)
                  for edge in ("rise", "fall")} for k in range(6)}
    lsb = ring_lsb(phases[3]["rise"])
    start, stop = phases[3]["rise"][RING_FIRST_RISE - 1], phases[3]["rise"][RING_LAST_RISE - 1]
    report_bias("ring", data, "xcore.", start, stop)
    delays = ring_delays(phases, start, stop, 12 * lsb)
    print("model bench: ring delays (ps) " + ", ".join(
        f"{1e12 * delays[f'delay_rise_{k}']:.3f}/{1e12 * delays[f'delay_fall_{k}']:.3f}" for k in range(6)), flush=True)
    return lsb, delays


def ring_delays(phases, start, stop, period):
    """Mean delay of each position on each edge in the ring, over the crossings from start to stop."""
    delays = {}
    for position in range(6):
        for edge, other in (("rise", "fall"), ("fall", "rise")):
            cause = phases[5][other] if position == 0 else phases[position - 1][edge]
            effect = phases[position][edge]
            effect = effect[(effect >= start) & (effect <= stop)]
            delays[f"delay_{edge}_{position}"] = float(np.mean(measure.causal_delays(cause, effect, period / 2)))
    return delays


def ring_lsb(rises):
    if rises.size < RING_LAST_RISE:
        raise MeasureError(f"ring: {rises.size} rising crossings, fewer than {RING_LAST_RISE}")
    cycles = RING_LAST_RISE - RING_FIRST_RISE
    return float((rises[RING_LAST_RISE - 1] - rises[RING_FIRST_RISE - 1]) / cycles / 12)


# bench

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--step", type=float, default=1e-12, help="step limit of every transient, s")
    parser.add_argument("--period", type=float, default=SOURCE_PERIOD, help="period of the fixtures' source, s")
    args = parser.parse_args()
    try:
        corner = os.environ["SIGNOFF_CORNER"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise MeasureError(f"signoff's environment lacks {error}") from None
    folder.mkdir(parents=True, exist_ok=True)
    sim = Simulator(folder, header, netlist, args.step)
    print(f"model bench: corner {corner}, step limit {args.step:.3g} s, source period {args.period:.4g} s", flush=True)
    route = route_capacitance(netlist.read_text())

    # cells in their fixtures
    values = {}
    # The delays grow about 0.5 % for 10 % more source period, so the stage fixture runs at the
    # period that the closer fixture gives, taking the stage after the closer for every stage.
    closer, closer_spread = closer_fixture(sim, args.period)
    estimate = 2 * (closer["delay_rise_0"] + 5 * closer["delay_rise_1"])
    stage, stage_spread = stage_fixture(sim, estimate if args.period == SOURCE_PERIOD else args.period)
    values |= closer | stage
    period = sum(values[f"delay_{edge}_{k}"] for edge in ("rise", "fall") for k in range(6))
    print(f"model bench: cycle-to-cycle spread {1e12 * max(closer_spread, stage_spread):.4f} ps, "
          f"stage fixture source period {1e12 * estimate:.2f} ps, fixture period {1e12 * period:.2f} ps", flush=True)
    values |= start_stop_fixture(sim, vdd, period)
    values |= sampler_fixture(sim)
    values["ring_lsb"], ring = ring_fixture(sim)

    # model
    params = folder / "model.params"
    comments = [f"Generated by model/bench.py, the model bench, at corner {corner} with a {args.step:.3g} s step limit",
                "Delays, slopes and offsets come from the transistor fixtures, ring_lsb from the extracted ring."]
    write_params(params, values, comments)
    read_params(params)
    model = run_model(params, folder / "model")
    error = lsb_error_pct(model["model_lsb_ps"] * 1e-12, values["ring_lsb"])

    # figures
    figures = {
        "lsb_error_pct": abs(error),
        "lsb_error_signed_pct": error,
        "model_lsb_ps": model["model_lsb_ps"],
        "ring_lsb_ps": 1e12 * values["ring_lsb"],
        "fixture_lsb_ps": 1e12 * period / 12,
        "inl_lsb": model["inl_lsb"],
        "inl_mismatch_lsb": model["inl_mismatch_lsb"],
        "ring_closer_delay_ps": 1e12 * (ring["delay_rise_0"] + ring["delay_fall_0"]) / 2,
        "ring_stage_delay_ps": 1e12 * sum(ring[f"delay_{edge}_{k}"] for edge in ("rise", "fall") for k in range(1, 6)) / 10,
        "closer_delay_rise_ps": 1e12 * values["delay_rise_0"],
        "closer_delay_fall_ps": 1e12 * values["delay_fall_0"],
        "first_stage_delay_rise_ps": 1e12 * values["delay_rise_1"],
        "first_stage_delay_fall_ps": 1e12 * values["delay_fall_1"],
        "stage_delay_rise_ps": 1e12 * values["delay_rise_3"],
        "stage_delay_fall_ps": 1e12 * values["delay_fall_3"],
        "stage_slope_rise_mv_ps": 1e-9 * values["slope_rise_3"],
        "prescaler_delay_ps": 1e12 * values["prescaler_delay"],
        "start_delay_ps": 1e12 * values["start_delay"],
        "stop_delay_ps": 1e12 * values["stop_delay"],
        "halt_delay_ps": 1e12 * values["halt_delay"],
        "sampler_offset_worst_mv": 1e3 * max(abs(values[f"sampler_offset_{k}"]) for k in range(6)),
        "route_min_ff": 1e15 * min(route.values()),
        "route_max_ff": 1e15 * max(route.values()),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
