#!/usr/bin/env python3
import argparse
import math
import os
import pathlib
import sys

import numpy as np

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
COLUMNS = ["time", "vout", "vin", "qin", "ein"]


class FigureError(ValueError):
    pass


def spice_number(text):
    text = str(text).strip().lower()
    for suffix in sorted(SUFFIXES, key=len, reverse=True):
        if text.endswith(suffix):
            return float(text[: -len(suffix)]) * SUFFIXES[suffix]
    return float(text)


def read_trace(path):
    """Columns time, vout, vin, qin, ein from a single-scale wrdata file."""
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


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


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


def check_preset(trace, expected, tolerance=5e-3):
    first = float(trace["vout"][0])
    if abs(first - expected) > tolerance:
        raise FigureError(f"output starts at {first:.4f} V, not at its preset {expected:.4f} V")


def figures(trace, period, cycles, window, iload, cout, gain):
    """Worst and mean output over the last `window` of `cycles` periods, with the
    input current and efficiency corrected for what the output capacitor stored."""
    stop = cycles * period
    start = stop - window * period
    if trace["time"][0] > start or trace["time"][-1] < stop * (1 - 1e-9):
        raise FigureError(f"waveform covers {trace['time'][0]:.3g} to {trace['time'][-1]:.3g} s, "
                          f"not the window {start:.3g} to {stop:.3g} s")
    span = stop - start
    _, vout_window = _window(trace, "vout", start, stop)
    _, vin_window = _window(trace, "vin", start, stop)

    vout_start, vout_stop = vout_window[0], vout_window[-1]
    stored_charge = cout * (vout_stop - vout_start)
    stored_energy = 0.5 * cout * (vout_stop ** 2 - vout_start ** 2)
    input_charge = _at(trace, "qin", stop) - _at(trace, "qin", start)
    input_energy = _at(trace, "ein", stop) - _at(trace, "ein", start)
    vout_mean = _mean(trace, "vout", start, stop)

    # the pump draws about `gain` input coulombs for each one it stores
    iin = (input_charge - gain * stored_charge) / span
    output_energy = iload * vout_mean * span + stored_energy
    if input_energy <= 0:
        raise FigureError("no input energy in the window")

    middle = start + span / 2
    return {
        "vout_min_v": float(vout_window.min()),
        "vout_max_v": float(vout_window.max()),
        "vout_mean_v": vout_mean,
        "iin_ua": iin * 1e6,
        "efficiency_pct": 100 * output_energy / input_energy,
        "vin_min_v": float(vin_window.min()),
        "settle_mv": 1e3 * abs(_mean(trace, "vout", start, middle) - _mean(trace, "vout", middle, stop)),
    }


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--trace", default="regulate.txt")
    parser.add_argument("--cycles", type=int, default=100)
    parser.add_argument("--window", type=int, default=50)
    parser.add_argument("--cout", type=float, default=100e-12)
    parser.add_argument("--gain", type=float, required=True)
    parser.add_argument("--preset-below-vref", type=float, default=2e-3)
    args = parser.parse_args(argv)

    try:
        high_range = spice_number(os.environ["SIGNOFF_HIGH_RANGE"])
        iload = spice_number(os.environ["SIGNOFF_ILOAD"])
        vref = spice_number(os.environ["SIGNOFF_VREF"])
        preset = spice_number(os.environ.get("SIGNOFF_PRESET_V", vref - args.preset_below_vref))
        cycles = int(spice_number(os.environ.get("SIGNOFF_CYCLES", args.cycles)))
    except KeyError as missing:
        print(f"regulation_figures: parameter {missing} not set", file=sys.stderr)
        return 1
    except ValueError as error:
        print(f"regulation_figures: unreadable parameter: {error}", file=sys.stderr)
        return 1
    period = 1e-6 if high_range > 0.5 else 1e-5
    trace_path = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")) / args.trace
    try:
        trace = read_trace(trace_path)
        check_preset(trace, preset)
        result = figures(trace, period, cycles, args.window, iload, args.cout, args.gain)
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
