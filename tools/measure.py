"""Measurements on bodring simulation results."""

import math
import re
from pathlib import Path

import numpy as np


class MeasureError(RuntimeError):
    pass


# ngspice files

def read_wrdata(path):
    """Read a wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")
    names = lines[0].split()
    if any(_is_number(name) for name in names):
        raise MeasureError(f"{path}: no header of vector names")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: values that are not finite")
    return {name: data[:, column] for column, name in enumerate(names)}


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_printed(path, name):
    """Value of a 'name = number' line that ngspice printed, the last one if repeated."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)")
    value = None
    for line in path.read_text().splitlines():
        match = pattern.match(line)
        if match:
            try:
                value = float(match.group(1))
            except ValueError:
                raise MeasureError(f"{path}: {name} is not a number: {match.group(1)}") from None
    if value is None or not math.isfinite(value):
        raise MeasureError(f"{path}: no value for {name}")
    return value


# waveforms

def _crossing_samples(time, signal, level, edge):
    """Arrays and the index of the sample before each crossing of level on the given edge."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float) - level
    if time.shape != signal.shape or time.size < 2:
        raise MeasureError("time and signal differ in length or are too short")
    if edge == "rise":
        index = np.nonzero((signal[:-1] < 0) & (signal[1:] >= 0))[0]
    elif edge == "fall":
        index = np.nonzero((signal[:-1] > 0) & (signal[1:] <= 0))[0]
    else:
        raise MeasureError(f"unknown edge {edge}")
    return time, signal, index


def crossings(time, signal, level=0.0, edge="rise"):
    """Interpolated times where signal crosses level on the given edge."""
    time, signal, index = _crossing_samples(time, signal, level, edge)
    fraction = -signal[index] / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def crossing_slopes(time, signal, level=0.0, edge="rise"):
    """Slope of signal at each crossing that crossings finds, from the two samples around it."""
    time, signal, index = _crossing_samples(time, signal, level, edge)
    return (signal[index + 1] - signal[index]) / (time[index + 1] - time[index])


def causal_delays(causes, effects, limit):
    """Delay of each effect from the last cause before it; an effect with none within limit fails."""
    causes = np.sort(np.asarray(causes, dtype=float))
    effects = np.asarray(effects, dtype=float)
    if causes.size == 0 or effects.size == 0:
        raise MeasureError("no causes or no effects")
    if not limit > 0:
        raise MeasureError("limit must be positive")
    index = np.searchsorted(causes, effects, side="left") - 1
    if np.any(index < 0):
        raise MeasureError(f"an effect at {effects[index < 0][0]:.4e} s comes before every cause")
    delays = effects - causes[index]
    if np.any(delays >= limit):
        raise MeasureError(f"an effect comes {delays.max():.4e} s after its cause, over the {limit:.3e} s limit")
    return delays


def first_effects(causes, effects, limit):
    """Delay from each cause to the first effect after it; a cause with none within limit fails."""
    causes = np.asarray(causes, dtype=float)
    effects = np.sort(np.asarray(effects, dtype=float))
    if causes.size == 0:
        raise MeasureError("no causes")
    if not limit > 0:
        raise MeasureError("limit must be positive")
    index = np.searchsorted(effects, causes, side="right")
    if np.any(index >= effects.size):
        raise MeasureError(f"the cause at {causes[index >= effects.size][0]:.4e} s has no effect after it")
    delays = effects[index] - causes
    if np.any(delays >= limit):
        raise MeasureError(f"a cause has its first effect {delays.max():.4e} s later, over the {limit:.3e} s limit")
    return delays


def mean_period(times, skip=0):
    """Mean spacing of successive crossing times after the first skip of them."""
    times = np.asarray(times, dtype=float)[skip:]
    if times.size < 2:
        raise MeasureError("fewer than two crossings")
    return (times[-1] - times[0]) / (times.size - 1)


def split_bursts(times, gap):
    """Crossing times split into bursts wherever successive crossings are more than gap apart."""
    times = np.asarray(times, dtype=float)
    if times.size == 0:
        raise MeasureError("no crossings")
    if np.any(np.diff(times) <= 0):
        raise MeasureError("crossing times are not increasing")
    breaks = np.nonzero(np.diff(times) > gap)[0] + 1
    return np.split(times, breaks)


def window_periods(times, size, skip=1):
    """Mean period of each whole window of size periods, from crossing skip on."""
    times = np.asarray(times, dtype=float)[skip:]
    count = (times.size - 1) // size
    if count < 1:
        raise MeasureError(f"fewer than {size} periods after {skip} crossings")
    return np.array([(times[(k + 1) * size] - times[k * size]) / size for k in range(count)])


def worst_drift_pct(periods):
    """Largest departure of a window's period from the first window's, in percent."""
    periods = np.asarray(periods, dtype=float)
    if periods.size < 2:
        raise MeasureError("fewer than two windows")
    return float(np.max(np.abs(periods[1:] - periods[0])) / periods[0] * 100)


def worst_pair_difference_pct(values, groups):
    """Largest relative difference between two values whose groups differ, in percent."""
    values = np.asarray(values, dtype=float)
    if len(values) != len(groups):
        raise MeasureError("values and groups differ in length")
    worst = None
    for i in range(len(values)):
        for j in range(i + 1, len(values)):
            if groups[i] != groups[j]:
                difference = abs(values[i] - values[j]) / min(values[i], values[j]) * 100
                worst = difference if worst is None else max(worst, difference)
    if worst is None:
        raise MeasureError("no two values from different groups")
    return float(worst)


# sizing tables

def table_vdsat(path, length_um, density_ua_um):
    """2 ID/gm of a gm/ID table at one length, interpolated on a log scale of current density."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows")
    names = lines[0].split(",")
    try:
        columns = [names.index(name) for name in ("l_um", "id_per_w_ua_um", "vdsat_v")]
        rows = [[float(line.split(",")[index]) for index in columns] for line in lines[1:]]
    except (ValueError, IndexError) as error:
        raise MeasureError(f"{path}: {error}") from None
    chosen = sorted((density, vdsat) for length, density, vdsat in rows if abs(length - length_um) < 1e-9)
    if len(chosen) < 2 or not chosen[0][0] <= density_ua_um <= chosen[-1][0]:
        raise MeasureError(f"{path}: {density_ua_um} uA/um at L = {length_um} um is outside the table")
    densities, vdsats = zip(*chosen)
    return float(np.interp(np.log(density_ua_um), np.log(densities), vdsats))


# converter outputs

def read_codes(data, vdd, settle=2e-9, width=18):
    """Codes and overflow flags read settle after each rising edge of valid."""
    if "time" not in data or "v(valid)" not in data:
        raise MeasureError("outputs lack time or valid")
    bits = [f"v(code{bit})" for bit in range(width)]
    missing = [name for name in bits + ["v(overflow)"] if name not in data]
    if missing:
        raise MeasureError(f"outputs lack {', '.join(missing)}")
    time = data["time"]
    results = []
    for edge in crossings(time, data["v(valid)"], vdd / 2, "rise"):
        sample = np.searchsorted(time, edge + settle)
        if sample >= time.size:
            raise MeasureError(f"valid at {edge:.3e} s has no data {settle:.1e} s later")
        levels = [data[name][sample] for name in bits + ["v(overflow)"]]
        if any(vdd * 0.2 < level < vdd * 0.8 for level in levels):
            raise MeasureError(f"an output is between levels {settle:.1e} s after valid at {edge:.3e} s")
        code = sum(1 << bit for bit, level in enumerate(levels[:width]) if level > vdd / 2)
        results.append((edge, code, levels[width] > vdd / 2))
    return results


def match_codes(readings, stops, window):
    """Readings of read_codes grouped by shot, each under the last stop at most window before its valid.

    Returns one list of readings for each stop, and the readings that no stop claims.
    """
    stops = np.asarray(stops, dtype=float)
    if stops.size == 0:
        raise MeasureError("no stops")
    if not window > 0:
        raise MeasureError("window must be positive")
    if np.any(np.diff(stops) <= window):
        raise MeasureError("stops are out of order or closer together than the window")
    matched = [[] for _ in range(stops.size)]
    strays = []
    for reading in readings:
        index = int(np.searchsorted(stops, reading[0], side="left")) - 1
        if index >= 0 and reading[0] - stops[index] <= window:
            matched[index].append(reading)
        else:
            strays.append(reading)
    return matched, strays


def code_errors(codes, intervals, lsb):
    """Error of each code against the first code plus its interval difference over lsb."""
    if len(codes) != len(intervals) or len(codes) < 2:
        raise MeasureError("need a code for every interval, two at least")
    if not lsb > 0:
        raise MeasureError("lsb must be positive")
    return [(code - codes[0]) - (interval - intervals[0]) / lsb
            for code, interval in zip(codes, intervals)]


def worst_error(codes, intervals, lsb):
    """Largest magnitude among code_errors."""
    return max(abs(error) for error in code_errors(codes, intervals, lsb))


# fine-stage linearity

def fine_bin_dnl(crossing_times, period, offsets=None, slopes=None):
    """DNL of each of the twelve fine bins in phase order, in LSB, bin k from edge k to edge k + 1.

    crossing_times are the twelve crossing instants of one ring period in phase order. A sampler
    offset (V) over its edge slope (V/s) moves the decision point of its bin edge.
    """
    edges = np.asarray(crossing_times, dtype=float)
    if edges.size != 12:
        raise MeasureError(f"need 12 crossings, got {edges.size}")
    if offsets is not None:
        offsets = np.asarray(offsets, dtype=float)
        slopes = np.asarray(slopes, dtype=float)
        if offsets.shape != edges.shape or slopes.shape != edges.shape or np.any(slopes == 0):
            raise MeasureError("offsets and slopes must give 12 nonzero values")
        edges = edges + offsets / slopes
    if not np.all(np.isfinite(edges)) or not (math.isfinite(period) and period > 0):
        raise MeasureError("crossings, offsets and period must be finite, the period positive")
    widths = np.diff(np.append(edges, edges[0] + period))
    if np.any(widths <= 0):
        raise MeasureError("bin edges out of order")
    lsb = period / 12
    return widths / lsb - 1


def fine_dnl(crossing_times, period, offsets=None, slopes=None):
    """Worst DNL of the twelve fine bins, in LSB, from fine_bin_dnl."""
    return float(np.max(np.abs(fine_bin_dnl(crossing_times, period, offsets, slopes))))


def search_offset(low, high, search_from, search_to, resolution):
    """Input offset of a sampler from the last bracket of a search, low deciding low and high high.

    A bracket on an end of the search range fails, because the offset may lie beyond that end.
    """
    if not (math.isfinite(low) and math.isfinite(high)):
        raise MeasureError("bracket ends must be finite")
    if not search_from < search_to or not resolution > 0:
        raise MeasureError("search range and resolution must be positive")
    if not search_from <= low < high <= search_to:
        raise MeasureError(f"bracket {low:.6g} to {high:.6g} V is out of order or outside the search")
    if high - low > resolution * (1 + 1e-6):
        raise MeasureError(f"bracket {low:.6g} to {high:.6g} V is wider than {resolution:.3g} V")
    ends = resolution * 1e-3
    if low - search_from < ends or search_to - high < ends:
        raise MeasureError(f"bracket {low:.6g} to {high:.6g} V lies on an end of the search range")
    return (low + high) / 2
