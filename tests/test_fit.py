import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import fit  # noqa: E402
import model_bench  # noqa: E402


# DIODE FIT
# I = 2e-10 exp(V / 0.0335) over 0.2 to 0.4 V: 1.0 nA to 3.1 uA.
I_S, NVT = 2e-10, 0.0335


def diode(voltage):
    return I_S * np.exp(voltage / NVT)


def test_diode_fit_recovers_known_curve():
    voltage = np.linspace(0.2, 0.4, 200)
    i_s, nvt = fit.fit_diode(voltage, diode(voltage))
    assert i_s == pytest.approx(I_S, rel=1e-6)
    assert nvt == pytest.approx(NVT, rel=1e-6)


def test_diode_fit_sees_a_factor_of_two():
    voltage = np.linspace(0.2, 0.4, 200)
    i_s, nvt = fit.fit_diode(voltage, 2 * diode(voltage))
    assert i_s == pytest.approx(2 * I_S, rel=1e-6)
    assert nvt == pytest.approx(NVT, rel=1e-6)


def test_diode_fit_ignores_blocking_samples():
    voltage = np.linspace(-0.2, 0.4, 300)
    current = np.where(voltage > 0.2, diode(voltage), -1e-12)
    i_s, nvt = fit.fit_diode(voltage, current)
    assert nvt == pytest.approx(NVT, rel=1e-6)


@pytest.mark.parametrize("voltage, current", [
    (np.linspace(0.2, 0.4, 50), -diode(np.linspace(0.2, 0.4, 50))),   # nothing conducts
    (np.linspace(0.2, 0.4, 50), diode(np.linspace(0.4, 0.2, 50))),    # falling with voltage
    (np.full(50, 0.3), np.full(50, 1e-6)),                            # no voltage span
    (np.linspace(0.2, 0.4, 50), np.full(49, 1e-6)),                   # unequal columns
    (np.array([0.2, np.nan, 0.3] * 10), np.full(30, 1e-6)),           # garbled sample
])
def test_diode_fit_rejects_bad_input(voltage, current):
    with pytest.raises(fit.FitError):
        fit.fit_diode(voltage, current)


# PLATES
# Two 0.55 V plates at 1 MHz with 60 ns of dead time at half swing and 10 ns
# straight edges: each half period conducts for 500 - 60 = 440 ns, a share of 0.88.
PERIOD, DEAD, EDGE, SWING = 1e-6, 60e-9, 10e-9, 0.55


def plates(cycles=6, points=20000, dead=DEAD, first="phi1"):
    time = np.linspace(0, cycles * PERIOD, cycles * points + 1)
    phase = np.mod(time, PERIOD)

    def pulse(start, stop):
        rise = np.clip((phase - start + EDGE / 2) / EDGE, 0, 1)
        fall = np.clip((phase - stop + EDGE / 2) / EDGE, 0, 1)
        return SWING * (rise - fall)

    high = pulse(dead / 2, PERIOD / 2 - dead / 2)
    low = pulse(PERIOD / 2 + dead / 2, PERIOD - dead / 2)
    return (time, high, low) if first == "phi1" else (time, low, high)


def test_plate_figures_of_known_plates():
    figures = fit.plate_figures(*plates())
    assert figures["freq"] == pytest.approx(1e6, rel=1e-4)
    assert figures["swing"] == pytest.approx(SWING, rel=1e-6)
    assert figures["conduction"] == pytest.approx(1 - 2 * DEAD / PERIOD, abs=2e-3)


def test_plate_figures_follow_the_dead_time():
    wide = fit.plate_figures(*plates(dead=120e-9))
    assert wide["conduction"] == pytest.approx(1 - 2 * 120e-9 / PERIOD, abs=2e-3)


def test_plate_figures_do_not_depend_on_which_plate_leads():
    one = fit.plate_figures(*plates(first="phi1"))
    other = fit.plate_figures(*plates(first="phi2"))
    assert one["conduction"] == pytest.approx(other["conduction"], abs=2e-3)
    assert one["freq"] == pytest.approx(other["freq"], rel=1e-3)


def test_plate_figures_need_switching_plates():
    time = np.linspace(0, 5e-6, 1000)
    with pytest.raises(fit.FitError):
        fit.plate_figures(time, np.full_like(time, 0.55), np.zeros_like(time))


def test_crossings_in_both_directions():
    time = np.linspace(0, 4, 401)
    signal = np.sin(2 * np.pi * time / 2)  # rises through zero at 0, 2 and 4, falls at 1 and 3
    assert fit.crossings(time, signal, 0.0, rising=False) == pytest.approx([1.0, 3.0], abs=1e-3)
    assert fit.crossings(time, signal, 0.5, rising=True) == pytest.approx([1 / 6, 2 + 1 / 6], abs=1e-3)


# NODE MOVE BETWEEN HALF-PERIOD ENDS
# A node on the leading plate rises by 0.5 V with it and then falls by 0.1 V
# while its diode passes charge: it ends its high half 0.4 V over the end of its
# low half. Seen from the other plate, the same node moves by -0.4 V.
def test_end_moves_of_a_known_node():
    time, own, other = plates()
    phase = np.mod(time, PERIOD)
    high = own > SWING / 2
    node = 1.0 + np.where(high, 0.5 * own / SWING - 0.1 * phase / (PERIOD / 2), 0.5 * own / SWING)
    node_move, plate_move = fit.end_moves(own, other, node)
    assert node_move == pytest.approx(0.4, abs=2e-3)
    assert plate_move == pytest.approx(0.98 * SWING, abs=4e-3)  # where the plate starts to fall, one sample
    assert fit.end_moves(other, own, node)[0] == pytest.approx(-0.4, abs=2e-3)


def test_end_moves_need_a_falling_plate():
    flat = np.full(100, 0.55)
    with pytest.raises(fit.FitError):
        fit.end_moves(flat, flat * 0, flat)


# NETLIST OF THE DRAWN ARRAY
def test_array_structure_of_a_small_array():
    lines = model_bench.array_lines(ROOT / "tests" / "cases" / "model_array.spice")
    stages, phase, mim, wiring = model_bench.array_structure(lines)
    assert stages == 3
    assert phase["na[1]"] == "phi1" and phase["na[2]"] == "phi2" and phase["na[3]"] == "phi1"
    assert phase["nb[1]"] == "phi2"
    assert len(mim[frozenset(("na[2]", "phi2"))]) == 2
    assert model_bench.bottom_plate_capacitance(wiring) == pytest.approx(30e-15, abs=1e-18)


def test_bottom_plate_load_counts_the_well_node(tmp_path):
    text = (ROOT / "tests" / "cases" / "model_array.spice").read_text()
    with_well = tmp_path / "with_well.spice"
    with_well.write_text(text.replace("C3 phi2 vss 10f\n", "C3 phi2 vss 10f\nC9 phi1 dnw 5f\n"))
    stages, phase, mim, wiring = model_bench.array_structure(model_bench.array_lines(with_well))
    assert model_bench.bottom_plate_capacitance(wiring) == pytest.approx(35e-15, abs=1e-18)


def test_array_structure_sees_a_stage_on_the_wrong_phase(tmp_path):
    text = (ROOT / "tests" / "cases" / "model_array.spice").read_text()
    slipped = tmp_path / "slipped.spice"
    slipped.write_text(text.replace("na[2] phi2", "na[2] phi1"))
    stages, phase, mim, wiring = model_bench.array_structure(model_bench.array_lines(slipped))
    assert phase["na[2]"] == "phi1"


def test_array_lines_without_the_array(tmp_path):
    other = tmp_path / "other.spice"
    other.write_text(".subckt nokit_array a b\nC1 a b 1p\n.ends\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.array_lines(other)


@pytest.mark.parametrize("text, value", [("1.5p", 1.5e-12), ("41.0649f", 41.0649e-15), ("2e-13", 2e-13)])
def test_capacitor_values(text, value):
    assert model_bench.capacitor_value(text) == pytest.approx(value)


def test_capacitor_value_garbled():
    with pytest.raises(model_bench.BenchError):
        model_bench.capacitor_value("1.5pp")


def test_stage_parts_copy_the_middle_stage():
    lines = model_bench.array_lines(ROOT / "tests" / "cases" / "model_array.spice")
    stages, phase, mim, wiring = model_bench.array_structure(lines)
    plates = {"p1": (np.array([0.0, 1e-6]), np.array([0.0, 0.55])),
              "p2": (np.array([0.0, 1e-6]), np.array([0.55, 0.0]))}
    parts = model_bench.stage_parts(phase, mim, wiring, plates, {"level0": 0.5}, 1e-6, 20, 1.2, 2).splitlines()
    # na[2] sits on phi2, which the run calls p1; the stacked unit keeps its plate-first order
    assert "X2_n1 n1 p1 sky130_fd_pr__cap_mim_m3_1 l=30 w=30" in parts
    assert "X3_n1 p1 n1 sky130_fd_pr__cap_mim_m3_2 l=30 w=30" in parts
    assert "X2_cap captop 0 sky130_fd_pr__cap_mim_m3_1 l=30 w=30" in parts
    assert any(line.startswith("cwire0 n1 n0 ") for line in parts)   # na[1] to na[2]
    assert any(line.startswith("cwire4 n1 0 ") for line in parts)    # na[2] to its well
    assert ".param level0=0.500000" in parts


# AGREEMENT
@pytest.mark.parametrize("model_ua, transistors_ua, error", [(2.388, 2.8955, 17.527), (2.8955, 2.388, 21.252),
                                                             (1.0, 2.0, 50.0), (4.0, 2.0, 100.0)])
def test_agreement_in_both_orders(model_ua, transistors_ua, error):
    assert model_bench.agreement_pct(model_ua, transistors_ua, "hi") == pytest.approx(error, abs=1e-3)


@pytest.mark.parametrize("transistors_ua", [0.0, -1.0, float("nan")])
def test_agreement_needs_output_current(transistors_ua):
    with pytest.raises(model_bench.BenchError):
        model_bench.agreement_pct(1.0, transistors_ua, "lo")


@pytest.mark.parametrize("text, value", [("0", 0), ("1", 1), (" 1\n", 1)])
def test_range_setting(text, value):
    assert model_bench.range_setting(text) == value


@pytest.mark.parametrize("text", [None, "", "2", "high", "1.0", "-1"])
def test_range_setting_garbled(text):
    with pytest.raises(model_bench.BenchError):
        model_bench.range_setting(text)
