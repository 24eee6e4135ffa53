import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import regulation_figures as rf  # noqa: E402

# BANG-BANG REFERENCE
# 100 pF output, 1.5 uA load, the pump adds 4.5 uA while on and draws ten times
# its output from 0.55 V, plus 0.2 uA of bias. vout rises 1.25 -> 1.28 V in 1 us
# and falls back in 2 us, so over whole 3 us periods:
#   mean vout = 1.265 V, mean input current = 45.2/3 + 0.2*2/3 = 15.2 uA,
#   efficiency = 1.5u * 1.265 / (0.55 * 15.2u) = 22.697 %.
COUT, ILOAD, IPUMP, GAIN, IBIAS, VIN = 100e-12, 1.5e-6, 4.5e-6, 10.0, 0.2e-6, 0.55
LOW, HIGH = 1.25, 1.28
RISE, FALL = 1e-6, 2e-6
TRUE_EFFICIENCY = 100 * ILOAD * 1.265 / (VIN * 15.2e-6)


def bang_bang(phase, stop=110e-6, step=5e-9):
    period = RISE + FALL
    time = np.arange(0.0, stop + step, step)
    within = np.mod(time + phase * period, period)
    on = within < RISE
    vout = np.where(on, LOW + (HIGH - LOW) * within / RISE, HIGH - (HIGH - LOW) * (within - RISE) / FALL)
    iin = np.where(on, GAIN * IPUMP + IBIAS, IBIAS)
    charge = np.concatenate(([0.0], np.cumsum((iin[1:] + iin[:-1]) / 2 * np.diff(time))))
    return {"time": time, "vout": vout, "vin": np.full_like(time, VIN), "qin": charge, "ein": VIN * charge}


def measure(trace, cout=COUT, gain=GAIN):
    return rf.figures(trace, period=1e-6, cycles=100, window=50, iload=ILOAD, cout=cout, gain=gain)


@pytest.mark.parametrize("phase", [0.0, 0.2, 0.45, 0.7, 0.9])
def test_efficiency_at_any_window_phase(phase):
    result = measure(bang_bang(phase))
    assert result["efficiency_pct"] == pytest.approx(TRUE_EFFICIENCY, rel=0.01)
    assert result["iin_ua"] == pytest.approx(15.2, rel=0.01)
    assert result["vout_mean_v"] == pytest.approx(1.265, abs=1e-3)
    assert result["vout_min_v"] == pytest.approx(LOW, abs=1e-4)
    assert result["vout_max_v"] == pytest.approx(HIGH, abs=1e-4)


def test_correction_is_needed():
    errors = [abs(measure(bang_bang(phase), cout=0.0, gain=0.0)["iin_ua"] - 15.2) / 15.2
              for phase in (0.0, 0.2, 0.45, 0.7, 0.9)]
    assert max(errors) > 0.01


def test_factor_of_two_in_load_shows():
    trace = bang_bang(0.3)
    doubled = rf.figures(trace, period=1e-6, cycles=100, window=50, iload=2 * ILOAD, cout=COUT, gain=GAIN)
    assert doubled["efficiency_pct"] == pytest.approx(2 * TRUE_EFFICIENCY, rel=0.02)


# WORST VALUES IN BOTH ORDERS
def dips(first, second):
    time = np.linspace(0, 100e-6, 10001)
    vout = np.full_like(time, 1.25)
    vout[(time > 60e-6) & (time < 61e-6)] = first
    vout[(time > 80e-6) & (time < 81e-6)] = second
    vout[(time > 70e-6) & (time < 71e-6)] = 1.30 if first < second else 1.31
    vout[(time > 90e-6) & (time < 91e-6)] = 1.31 if first < second else 1.30
    ramp = np.linspace(0, 1e-9, time.size)
    return {"time": time, "vout": vout, "vin": np.full_like(time, VIN), "qin": ramp, "ein": VIN * ramp}


@pytest.mark.parametrize("first, second", [(1.21, 1.22), (1.22, 1.21)])
def test_worst_in_both_orders(first, second):
    result = measure(dips(first, second))
    assert result["vout_min_v"] == pytest.approx(1.21)
    assert result["vout_max_v"] == pytest.approx(1.31)


def test_settling_sign_free():
    rising = dips(1.25, 1.25)
    rising["vout"] = np.linspace(1.20, 1.30, rising["time"].size)
    falling = dict(rising, vout=rising["vout"][::-1].copy())
    assert measure(rising)["settle_mv"] == pytest.approx(measure(falling)["settle_mv"])
    assert measure(rising)["settle_mv"] == pytest.approx(25.0, rel=0.01)


# BAD INPUT
def write_trace(path, trace):
    rows = np.column_stack([trace[name] for name in rf.COLUMNS])
    with open(path, "w") as handle:
        handle.write(" ".join(rf.COLUMNS) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_trace_round_trip(tmp_path):
    path = tmp_path / "regulate.txt"
    write_trace(path, bang_bang(0.45, step=20e-9))
    result = measure(rf.read_trace(path))
    assert result["efficiency_pct"] == pytest.approx(TRUE_EFFICIENCY, rel=0.01)


def test_missing_trace(tmp_path):
    with pytest.raises(rf.FigureError, match="not found"):
        rf.read_trace(tmp_path / "none.txt")


def test_garbled_trace(tmp_path):
    path = tmp_path / "regulate.txt"
    write_trace(path, bang_bang(0.0, step=1e-6))
    with open(path, "a") as handle:
        handle.write("1.0e-4 1.25 0.55 nan-ish 0\n")
    with pytest.raises(rf.FigureError, match="unreadable line"):
        rf.read_trace(path)


def test_short_row(tmp_path):
    path = tmp_path / "regulate.txt"
    path.write_text("time vout vin qin ein\n0 1.2 0.55 0 0\n1e-6 1.2 0.55\n")
    with pytest.raises(rf.FigureError, match="columns"):
        rf.read_trace(path)


def test_window_outside_trace():
    with pytest.raises(rf.FigureError, match="window"):
        measure(bang_bang(0.0, stop=60e-6))


def test_lost_preset_fails():
    trace = bang_bang(0.0)
    rf.check_preset(trace, LOW)
    with pytest.raises(rf.FigureError, match="preset"):
        rf.check_preset(trace, LOW + 0.05)


def test_command_fails_without_trace(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HIGH_RANGE="1", SIGNOFF_ILOAD="1.5u",
                       SIGNOFF_VREF="1.25")
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "regulation_figures.py"), "--gain", "10"],
                         capture_output=True, text=True, env=environment)
    assert run.returncode != 0
    assert "not found" in run.stderr


def test_spice_suffixes():
    assert rf.spice_number("1.5u") == pytest.approx(1.5e-6)
    assert rf.spice_number("0.15u") == pytest.approx(1.5e-7)
    assert rf.spice_number("0") == 0.0
    assert rf.spice_number("2meg") == pytest.approx(2e6)
