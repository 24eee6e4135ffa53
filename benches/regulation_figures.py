#!/usr/bin/env python3
import argparse
import math
import os
import pathlib
import sys

import numpy as np

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
COLUMNS = ["time", "vout", "vin", "qin", "ein", "phi1", "phi2", "stop"]
DECK_PARAMETERS = ["period", "start", "cycles"]
IDLE_GAP = 0.75  # periods without a plate edge that count as a stopped pump
DEAD_LEVEL = 0.1  # share of vin below which a plate counts as low
DIP_TAIL = 30e-9  # time after a dead time that still belongs to its dip
RESTART_LEAD = 0.1  # share of a period before the first plate edge of a restart


class FigureError(ValueError):
    pass


def spice_number(text):
    text = str(text).strip().lower()
    for suffix in sorted(SUFFIXES, key=len, reverse=True):
        if text.endswith(suffix):
            return float(text[: -len(suffix)]) * SUFFIXES[suffix]
    return float(text)


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# INPUTS
def read_trace(path):
    """Columns of COLUMNS from a single-scale wrdata file."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise FigureError(f"waveform {path} not found")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if number == 1 and fields and not _is_number(fields[0]):
                continue  # vector names
            if not fields or not all(_is_number(field) for field in fields):
                raise FigureError(f"{path}:{number}: unreadable line {line.strip()!r}")
            if len(fields) != len(COLUMNS):
                raise FigureError(f"{path}:{number}: {len(fields)} columns, expected {len(COLUMNS)}")
            rows.append([float(field) for field in fields])
    if len(rows) < 2:
        raise FigureError(f"{path}: no waveform")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise FigureError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise FigureError(f"{path}: time runs backwards")
    return {name: data[:, index] for index, name in enumerate(COLUMNS)}


def read_parameters(path):
    """period, start and cycles as the deck wrote them, one 'name = value' a line."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise FigureError(f"deck parameters {path} not found")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        name, equals, value = line.partition("=")
        if not equals or not _is_number(value.strip()):
            raise FigureError(f"{path}:{number}: unreadable line {line.strip()!r}")
        values[name.strip()] = float(value)
    for name in DECK_PARAMETERS:
        if name not in values:
            raise FigureError(f"{path}: no {name}")
    if values["period"] <= 0 or values["cycles"] < 1 or values["start"] < 0:
        raise FigureError(f"{path}: period, cycles or start out of range")
    return values


# WAVEFORM HELPERS
def _at(trace, name, when):
    return float(np.interp(when, trace["time"], trace[name]))


def _window(trace, name, start, stop):
    """Samples strictly inside the window, with values interpolated at both ends."""
    time = trace["time"]
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    return grid, np.interp(grid, time, trace[name])


def _mean(trace, name, start, stop):
    grid, values = _window(trace, name, start, stop)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(grid)) / (stop - start))


def crossings(time, values, level):
    """Interpolated times at which values cross level, as (rising, falling) arrays."""
    above = values > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    when = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    rising = above[index + 1]
    return when[rising], when[~rising]


def period_average(trace, name, period):
    """Running mean over one period, stamped at the middle of its period so that
    a ramp's mean crosses a level when the ramp does."""
    time, values = trace["time"], trace[name]
    integral = np.concatenate(([0.0], np.cumsum((values[1:] + values[:-1]) / 2 * np.diff(time))))
    keep = time >= time[0] + period
    earlier = np.interp(time[keep] - period, time, integral)
    return time[keep] - period / 2, (integral[keep] - earlier) / period


def plate_edges(trace, level):
    edges = []
    for name in ("phi1", "phi2"):
        rising, falling = crossings(trace["time"], trace[name], level)
        edges.extend(rising)
        edges.extend(falling)
    return np.sort(np.array(edges))


def idle_spans(edges, gap):
    """(last edge before, first edge after) of every pause longer than gap."""
    pauses = np.nonzero(np.diff(edges) > gap)[0]
    return [(float(edges[k]), float(edges[k + 1])) for k in pauses]


# FIGURES
def check_preset(trace, expected, when=None, tolerance=5e-3):
    first = float(trace["vout"][0]) if when is None else _at(trace, "vout", when)
    if abs(first - expected) > tolerance:
        raise FigureError(f"output starts at {first:.4f} V, not at its preset {expected:.4f} V")


def figures(trace, period, cycles, window, iload, cout, gain, start=0.0):
    """Worst and mean output over the last `window` of `cycles` periods counted
    from `start`, with the input current and efficiency corrected for what the
    output capacitor stored."""
    stop = start + cycles * period
    first = stop - window * period
    if trace["time"][0] > first or trace["time"][-1] < stop * (1 - 1e-9):
        raise FigureError(f"waveform covers {trace['time'][0]:.3g} to {trace['time'][-1]:.3g} s, "
                          f"not the window {first:.3g} to {stop:.3g} s")
    span = stop - first
    _, vout_window = _window(trace, "vout", first, stop)
    _, vin_window = _window(trace, "vin", first, stop)

    vout_first, vout_last = vout_window[0], vout_window[-1]
    stored_charge = cout * (vout_last - vout_first)
    stored_energy = 0.5 * cout * (vout_last ** 2 - vout_first ** 2)
    input_charge = _at(trace, "qin", stop) - _at(trace, "qin", first)
    input_energy = _at(trace, "ein", stop) - _at(trace, "ein", first)
    vout_mean = _mean(trace, "vout", first, stop)

    # the pump draws about `gain` input coulombs for each one it stores
    iin = (input_charge - gain * stored_charge) / span
    output_energy = iload * vout_mean * span + stored_energy
    if input_energy <= 0:
        raise FigureError("no input energy in the window")

    middle = first + span / 2
    return {
        "vout_min_v": float(vout_window.min()),
        "vout_max_v": float(vout_window.max()),
        "vout_mean_v": vout_mean,
        "iin_ua": iin * 1e6,
        "efficiency_pct": 100 * output_energy / input_energy,
        "vin_min_v": float(vin_window.min()),
        "settle_mv": 1e3 * abs(_mean(trace, "vout", first, middle) - _mean(trace, "vout", middle, stop)),
    }


def loop_figures(trace, period, cycles, window, vref, start=0.0):
    """Loop delays and restarts of the bang-bang loop.

    Stop delay: from the period-averaged output rising through vref to the last
    plate edge before a pause. Release delay: from its next fall through vref
    to the first plate edge after the pause. Worst over pauses that end or
    begin in the window; a window with no pause reports the window's length,
    which fails every delay row. The output peak is taken after the first
    restart of the counted run.
    """
    stop = start + cycles * period
    first = stop - window * period
    level = 0.5 * _mean(trace, "vin", start, stop)
    spans = idle_spans(plate_edges(trace, level), IDLE_GAP * period)
    spans = [(last, resume) for last, resume in spans if resume > start]
    time, average = period_average(trace, "vout", period)
    rising, falling = crossings(time, average, vref)

    stop_delays, release_delays = [], []
    for last, resume in spans:
        if rising.size == 0:
            break
        trigger = rising[np.argmin(np.abs(rising - last))]
        if first <= last <= stop:
            stop_delays.append(last - trigger)
        later = falling[falling > trigger]
        if later.size and first <= resume <= stop:
            release_delays.append(resume - later[0])

    missing = window * period * 1e6
    after = spans[0][1] if spans else start
    _, peak = _window(trace, "vout", after, stop)
    return {
        "loop_stop_us": max(stop_delays) * 1e6 if stop_delays else missing,
        "loop_release_us": max(release_delays) * 1e6 if release_delays else missing,
        "restarts": float(len(spans)),
        "vout_peak_v": float(peak.max()),
    }


def dead_times(trace, level):
    """(index of the last sample before, end time) of every span with both plates below level."""
    time = trace["time"]
    low = (trace["phi1"] < level) & (trace["phi2"] < level)
    change = np.nonzero(low[1:] != low[:-1])[0]
    starts = change[low[change + 1]]
    spans = []
    for start in starts:
        after = change[change > start]
        end = time[after[0] + 1] if after.size else time[-1]
        spans.append((int(start), float(end)))
    return spans


def edge_start(trace, index, level, span):
    """Time at which the plate that opens the dead time after sample index last
    fell through level, within span before it; the plate's highest point there
    where it never reached level."""
    time = trace["time"]
    name = "phi1" if trace["phi1"][index] >= trace["phi2"][index] else "phi2"
    first = np.searchsorted(time, time[index] - span)
    plate = trace[name][first:index + 1]
    high = np.nonzero(plate >= level)[0]
    return float(time[first + (high[-1] if high.size else np.argmax(plate))])


def dips(trace, period, first, stop):
    """(depth, start, lowest) of each dead time that begins between first and
    stop: the fall of vout from the instant the falling plate leaves 90 % of
    vin to its lowest point within the dead time (both plates below 10 % of
    vin) and DIP_TAIL after."""
    vin = _mean(trace, "vin", first, stop)
    time = trace["time"]
    found = []
    for index, end in dead_times(trace, DEAD_LEVEL * vin):
        if not first <= time[index] <= stop:
            continue
        before = edge_start(trace, index, (1 - DEAD_LEVEL) * vin, period / 2)
        grid, values = _window(trace, "vout", before, min(end + DIP_TAIL, time[-1]))
        lowest = int(np.argmin(values))
        found.append((float(values[0] - values[lowest]), before, float(grid[lowest])))
    return found


def dip_figures(trace, period, cycles, window, start=0.0):
    """Worst dead-time dip over the window; a window with no dead time prints no dip."""
    stop = start + cycles * period
    found = dips(trace, period, stop - window * period, stop)
    return {"dip_mv": 1e3 * max(found)[0]} if found else {}


def _nearest(marks, when):
    return np.argmin(np.abs(marks[:, None] - when[None, :]), axis=0)


def toggle_figures(trace, period, cycles, window, vref, start=0.0):
    """Decisions per crossing of vref by the period-averaged output: each edge
    of stop counts at the nearest crossing of its own direction (rising stop
    at a rising crossing). Worst over crossings in the window; a window with
    no crossing reports its length in cycles, which fails the row."""
    stop = start + cycles * period
    first = stop - window * period
    time, average = period_average(trace, "vout", period)
    rising, falling = crossings(time, average, vref)
    asserted, released = crossings(trace["time"], trace["stop"] - 0.5 * trace["vout"], 0.0)
    counts = []
    for marks, edges in ((rising, asserted), (falling, released)):
        if marks.size == 0:
            continue
        per_mark = np.bincount(_nearest(marks, edges), minlength=marks.size) if edges.size else \
            np.zeros(marks.size, dtype=int)
        inside = (marks >= first) & (marks <= stop)
        counts.extend(per_mark[inside])
    return {"cmp_toggles": float(max(counts)) if counts else float(window)}


def restart_figures(trace, period, cycles, window, reservoir, start=0.0):
    """Charge drawn from the supply pin in the first period of each restart
    that begins in the window, from RESTART_LEAD of a period before its first
    plate edge. What the reservoir behind the pin gave counts too. A window
    with no restart prints nothing."""
    stop = start + cycles * period
    first = stop - window * period
    level = 0.5 * _mean(trace, "vin", start, stop)
    spans = idle_spans(plate_edges(trace, level), IDLE_GAP * period)
    charges = []
    for _, resume in spans:
        if not first <= resume <= stop:
            continue
        begin = resume - RESTART_LEAD * period
        end = min(begin + period, float(trace["time"][-1]))
        supplied = _at(trace, "qin", end) - _at(trace, "qin", begin)
        reservoir_gave = reservoir * (_at(trace, "vin", begin) - _at(trace, "vin", end))
        charges.append(supplied + reservoir_gave)
    if not charges:
        return {}
    return {"restart_charge_pc": 1e12 * float(np.mean(charges)),
            "restart_charge_max_pc": 1e12 * float(max(charges))}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--trace", default="regulate.txt")
    parser.add_argument("--parameters", default="regulate.par")
    parser.add_argument("--window", type=int, default=50)
    parser.add_argument("--cout", type=float, default=100e-12)
    parser.add_argument("--gain", type=float, required=True)
    parser.add_argument("--reservoir", type=float, default=10e-9)
    parser.add_argument("--preset-below-vref", type=float, default=2e-3)
    args = parser.parse_args(argv)

    try:
        iload = spice_number(os.environ["SIGNOFF_ILOAD"])
        vref = spice_number(os.environ["SIGNOFF_VREF"])
        preset = spice_number(os.environ.get("SIGNOFF_PRESET_V", vref - args.preset_below_vref))
    except KeyError as missing:
        print(f"regulation_figures: parameter {missing} not set", file=sys.stderr)
        return 1
    except ValueError as error:
        print(f"regulation_figures: unreadable parameter: {error}", file=sys.stderr)
        return 1
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        deck = read_parameters(folder / args.parameters)
        trace = read_trace(folder / args.trace)
        period, start, cycles = deck["period"], deck["start"], int(deck["cycles"])
        check_preset(trace, preset, when=start)
        result = figures(trace, period, cycles, args.window, iload, args.cout, args.gain, start=start)
        result.update(loop_figures(trace, period, cycles, args.window, vref, start=start))
        result.update(dip_figures(trace, period, cycles, args.window, start=start))
        result.update(toggle_figures(trace, period, cycles, args.window, vref, start=start))
        result.update(restart_figures(trace, period, cycles, args.window, args.reservoir, start=start))
    except FigureError as error:
        print(f"regulation_figures: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        if not math.isfinite(value):
            print(f"regulation_figures: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
