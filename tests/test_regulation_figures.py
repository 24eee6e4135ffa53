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
    return {"time": time, "vout": vout, "vin": np.full_like(time, VIN), "qin": charge, "ein": VIN * charge,
            "phi1": np.zeros_like(time), "phi2": np.zeros_like(time), "stop": np.zeros_like(time)}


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
    return {"time": time, "vout": vout, "vin": np.full_like(time, VIN), "qin": ramp, "ein": VIN * ramp,
            "phi1": np.zeros_like(time), "phi2": np.zeros_like(time), "stop": np.zeros_like(time)}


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
    path.write_text("time vout vin qin ein phi1 phi2 stop\n0 1.2 0.55 0 0 0 0 0\n1e-6 1.2 0.55 0 0 0\n")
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
    (tmp_path / "regulate.par").write_text("period = 1E-06\nstart = 2E-05\ncycles = 100\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_ILOAD="1.5u", SIGNOFF_VREF="1.25")
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "regulation_figures.py"), "--gain", "10"],
                         capture_output=True, text=True, env=environment)
    assert run.returncode != 0
    assert "not found" in run.stderr


def test_spice_suffixes():
    assert rf.spice_number("1.5u") == pytest.approx(1.5e-6)
    assert rf.spice_number("0.15u") == pytest.approx(1.5e-7)
    assert rf.spice_number("0") == 0.0
    assert rf.spice_number("2meg") == pytest.approx(2e6)


# LOOP DELAYS
# A 20 us triangle between 1.23 and 1.27 V crosses vref = 1.25 V rising at 5 us
# and falling at 15 us into each cycle, and so does its running mean over a
# 1 us period, stamped at the middle of that period. The plates toggle every
# 0.25 us while the pump runs and pause from the stop crossing plus the stop
# delay to the release crossing plus the release delay.
def looping(stop_delays, release_delays, step=5e-9):
    period, cycle = 1e-6, 20e-6
    time = np.arange(0.0, 100e-6 + step, step)
    within = np.mod(time, cycle)
    vout = np.where(within < 10e-6, 1.23 + 0.04 * within / 10e-6, 1.27 - 0.04 * (within - 10e-6) / 10e-6)
    edges, run_start = [], 0.0
    for number, (stop, release) in enumerate(zip(stop_delays, release_delays)):
        base = number * cycle
        pause = base + 5.0e-6 + stop
        edges.extend(np.arange(run_start, pause + 1e-12, period / 4))
        run_start = base + 15.0e-6 + release
    edges.extend(np.arange(run_start, time[-1], period / 4))
    phases = {"phi1": [(0.0, 0.0)], "phi2": [(0.0, 0.0)]}
    for number, edge in enumerate(edges):
        name = "phi1" if number % 4 < 2 else "phi2"
        level = VIN if number % 2 == 0 else 0.0
        before = phases[name][-1][1]
        phases[name] += [(edge - 5e-9, before), (edge + 5e-9, level)]
    trace = {"time": time, "vout": vout, "vin": np.full_like(time, VIN)}
    stopped = np.zeros_like(time, dtype=bool)
    for number, (stop, release) in enumerate(zip(stop_delays, release_delays)):
        base = number * cycle
        stopped |= (time >= base + 5.0e-6 + stop) & (time < base + 15.0e-6 + release)
    trace["stop"] = np.where(stopped, vout, 0.0)
    for name, points in phases.items():
        points.append((time[-1] + 1e-9, points[-1][1]))
        trace[name] = np.interp(time, *zip(*points))
    return trace


def loop(trace):
    return rf.loop_figures(trace, period=1e-6, cycles=100, window=50, vref=1.25)


@pytest.mark.parametrize("stops, releases", [
    ([0.5e-6] * 3 + [0.5e-6, 1.0e-6], [0.5e-6] * 3 + [1.5e-6, 0.5e-6]),
    ([0.5e-6] * 3 + [1.0e-6, 0.5e-6], [0.5e-6] * 3 + [0.5e-6, 1.5e-6]),
])
def test_loop_delays_worst_in_both_orders(stops, releases):
    result = loop(looping(stops, releases))
    assert result["loop_stop_us"] == pytest.approx(1.0, abs=0.01)
    assert result["loop_release_us"] == pytest.approx(1.5, abs=0.01)
    assert result["restarts"] == 5
    assert result["vout_peak_v"] == pytest.approx(1.27, abs=1e-3)


def test_loop_delays_keep_stop_and_release_apart():
    result = loop(looping([0.25e-6] * 5, [2.0e-6] * 5))
    assert result["loop_stop_us"] == pytest.approx(0.25, abs=0.01)
    assert result["loop_release_us"] == pytest.approx(2.0, abs=0.01)


def test_loop_that_never_stops_fails_its_rows():
    trace = looping([0.5e-6] * 5, [0.5e-6] * 5)
    trace["phi1"] = np.where(np.mod(trace["time"], 1e-6) < 0.5e-6, VIN, 0.0)
    result = loop(trace)
    assert result["loop_stop_us"] == pytest.approx(50)
    assert result["loop_release_us"] == pytest.approx(50)
    assert result["restarts"] == 0


# DECK PARAMETERS
def test_deck_parameters(tmp_path):
    path = tmp_path / "regulate.par"
    path.write_text("period = 1E-05\nstart = 0.0002\ncycles = 100\n")
    assert rf.read_parameters(path) == {"period": 1e-5, "start": 2e-4, "cycles": 100}


@pytest.mark.parametrize("text, message", [
    (None, "not found"),
    ("period = 1E-06\nstart = 2E-05\n", "no cycles"),
    ("period = one\nstart = 2E-05\ncycles = 100\n", "unreadable line"),
    ("period = -1E-06\nstart = 2E-05\ncycles = 100\n", "out of range"),
])
def test_bad_deck_parameters(tmp_path, text, message):
    path = tmp_path / "regulate.par"
    if text is not None:
        path.write_text(text)
    with pytest.raises(rf.FigureError, match=message):
        rf.read_parameters(path)


# DEAD-TIME DIP
# Plates of a 1 us period: phi1 high from 0.05 to 0.45 us, phi2 from 0.55 to
# 0.95 us, 10 ns edges, so both are below 10 % of vin for about 90 ns twice a
# period. vout sits at 1.25 V and dips by a set depth in chosen dead times.
def plates(step=1e-9, stop=100e-6):
    time = np.arange(0.0, stop + step, step)
    within = np.mod(time, 1e-6)

    def pulse(rise, fall):
        up = np.clip((within - rise) / 10e-9, 0, 1)
        down = np.clip((within - fall) / 10e-9, 0, 1)
        return VIN * (up - down)

    ramp = np.linspace(0, 1e-9, time.size)
    return {"time": time, "vout": np.full_like(time, 1.25), "vin": np.full_like(time, VIN), "qin": ramp,
            "ein": VIN * ramp, "phi1": pulse(0.05e-6, 0.45e-6), "phi2": pulse(0.55e-6, 0.95e-6),
            "stop": np.zeros_like(time)}


def dip_at(trace, when, depth, width=20e-9):
    inside = (trace["time"] >= when) & (trace["time"] < when + width)
    trace["vout"][inside] -= depth


def dip(trace):
    return rf.dip_figures(trace, period=1e-6, cycles=100, window=50)


@pytest.mark.parametrize("first, second", [(4e-3, 6e-3), (6e-3, 4e-3)])
def test_dip_worst_in_both_orders(first, second):
    trace = plates()
    dip_at(trace, 60.5e-6, first)
    dip_at(trace, 80.0e-6, second)
    assert dip(trace)["dip_mv"] == pytest.approx(6.0, abs=0.01)


def test_dip_counts_its_tail_and_not_the_half_period():
    trace = plates()
    dip_at(trace, 70.0e-6 + 0.57e-6, 5e-3)           # 19 ns after the dead time ends
    dip_at(trace, 75.3e-6, 9e-3)                      # phi1 high: a packet's ripple, no dip
    dip_at(trace, 76.5e-6 + 0.1e-6, 9e-3)             # 50 ns after the dead time ends
    assert dip(trace)["dip_mv"] == pytest.approx(5.0, abs=0.01)


def test_dip_outside_window_ignored():
    trace = plates()
    dip_at(trace, 30.5e-6, 9e-3)
    dip_at(trace, 90.5e-6, 2e-3)
    assert dip(trace)["dip_mv"] == pytest.approx(2.0, abs=0.01)


def test_dip_reads_a_fall_not_a_rise():
    trace = plates()
    dip_at(trace, 80.5e-6, -8e-3)
    dip_at(trace, 81.5e-6, 3e-3)
    assert dip(trace)["dip_mv"] == pytest.approx(3.0, abs=0.01)


def test_no_dead_time_prints_no_dip():
    trace = plates()
    trace["phi1"] = np.full_like(trace["time"], VIN)
    assert dip(trace) == {}


# DECISIONS PER CROSSING
def toggles(trace):
    return rf.toggle_figures(trace, period=1e-6, cycles=100, window=50, vref=1.25)["cmp_toggles"]


def glitch(trace, when, width=40e-9):
    inside = (trace["time"] >= when) & (trace["time"] < when + width)
    trace["stop"][inside] = 0.0


def test_one_decision_per_crossing():
    assert toggles(looping([0.5e-6] * 5, [0.5e-6] * 5)) == 1


@pytest.mark.parametrize("first, second", [(1, 2), (2, 1)])
def test_toggles_worst_in_both_orders(first, second):
    trace = looping([0.5e-6] * 5, [0.5e-6] * 5)
    for number, extra in enumerate((first, second)):
        decision = (3 + number) * 20e-6 + 5.0e-6 + 0.5e-6
        for k in range(extra):
            glitch(trace, decision + 0.2e-6 + k * 0.3e-6)
    assert toggles(trace) == 3


def test_early_decision_still_counts_once():
    # stop asserted 0.3 us before the period-averaged output crosses vref
    assert toggles(looping([-0.3e-6] * 5, [0.5e-6] * 5)) == 1


def test_toggles_without_crossing_fail():
    trace = looping([0.5e-6] * 5, [0.5e-6] * 5)
    trace["vout"] = np.full_like(trace["time"], 1.30)
    assert toggles(trace) == 50


def test_dip_counts_the_falling_edge():
    # vout follows the falling plate down by 8 mV and recovers as the other rises
    trace = plates()
    within = np.mod(trace["time"], 1e-6)
    falling = (trace["time"] > 70e-6) & (trace["time"] < 71e-6) & (within > 0.45e-6) & (within < 0.55e-6)
    trace["vout"][falling] -= 8e-3 * np.clip((within[falling] - 0.45e-6) / 10e-9, 0, 1)
    assert dip(trace)["dip_mv"] == pytest.approx(8.0, abs=0.01)


# CHARGE PER RESTART
# The looping trace restarts at 55.5, 75.5 and 95.5 us inside the window. A
# steady 1 uA from the pin gives 1 pC in the first period of each restart.
def restarting(extra=None, sag=0.0):
    trace = looping([0.5e-6] * 5, [0.5e-6] * 5)
    time = trace["time"]
    charge = 1e-6 * time
    for when, coulombs in (extra or {}).items():
        charge = charge + np.where(time >= when, coulombs, 0.0)
    trace["qin"] = charge
    trace["ein"] = VIN * charge
    for resume in (55.5e-6, 75.5e-6, 95.5e-6):
        begin = resume - 0.1e-6
        inside = (time >= begin) & (time < begin + 1.5e-6)
        drop = sag * np.clip((time - begin) / 1e-6, 0.0, 1.0)
        trace["vin"] = np.where(inside, trace["vin"] - drop, trace["vin"])
    return trace


def restarts(trace, reservoir=10e-9):
    return rf.restart_figures(trace, period=1e-6, cycles=100, window=50, reservoir=reservoir)


def test_restart_charge_of_a_steady_draw():
    result = restarts(restarting())
    assert result["restart_charge_pc"] == pytest.approx(1.0, rel=0.01)
    assert result["restart_charge_max_pc"] == pytest.approx(1.0, rel=0.01)


def test_restart_charge_worst_and_mean():
    result = restarts(restarting({75.6e-6: 6e-12}))
    assert result["restart_charge_max_pc"] == pytest.approx(7.0, rel=0.01)
    assert result["restart_charge_pc"] == pytest.approx(3.0, rel=0.01)


def test_restart_charge_outside_its_first_period_ignored():
    result = restarts(restarting({77.0e-6: 6e-12}))
    assert result["restart_charge_max_pc"] == pytest.approx(1.0, rel=0.01)


def test_restart_charge_counts_the_reservoir():
    result = restarts(restarting(sag=10e-3))
    assert result["restart_charge_pc"] == pytest.approx(101.0, rel=0.01)


def test_no_restart_prints_no_charge():
    trace = restarting()
    trace["phi1"] = np.where(np.mod(trace["time"], 1e-6) < 0.5e-6, VIN, 0.0)
    assert restarts(trace) == {}
