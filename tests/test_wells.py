import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import wells  # noqa: E402

AREA, PERIMETER = 857.6, 153.1  # one drawn p-well, um2 and um


# WELL FIGURES
# Two wells over 10 us: wa_0 peaks at +0.21 V at 3 us carrying 2.5 uA, wb_0
# stays reverse-biased at -0.4 V with 1 pA of leakage.
TIME = np.linspace(0, 10e-6, 1001)


def bump(peak, centre, base):
    return base + (peak - base) * np.exp(-((TIME - centre) / 0.2e-6) ** 2)


def two_wells(first_peak=0.21, second_peak=-0.4):
    return {
        "wa_0": (bump(first_peak, 3e-6, -0.3), bump(2.5e-6, 3e-6, -1e-12)),
        "wb_0": (np.full_like(TIME, second_peak), np.full_like(TIME, -1e-12)),
    }


def test_forward_bias_and_current_have_known_values():
    result = wells.well_figures(TIME, two_wells())
    assert result["forward_v"] == pytest.approx(0.21, abs=1e-6)
    assert result["forward_well"] == "wa_0"
    assert result["forward_time"] == pytest.approx(3e-6, abs=1e-8)
    assert result["current_ua"] == pytest.approx(2.5, rel=1e-6)
    assert result["current_well"] == "wa_0"


def test_reverse_biased_wells_give_a_negative_figure():
    reverse = {"wa_0": (np.full_like(TIME, -0.35), np.full_like(TIME, -2e-12)),
               "wb_0": (np.full_like(TIME, -0.5), np.full_like(TIME, -3e-12))}
    result = wells.well_figures(TIME, reverse)
    assert result["forward_v"] == pytest.approx(-0.35)
    assert result["current_ua"] == pytest.approx(-2e-6)


@pytest.mark.parametrize("first, second, well", [(0.21, 0.12, "wa_0"), (0.12, 0.21, "wb_0")])
def test_largest_forward_bias_in_both_orders(first, second, well):
    result = wells.well_figures(TIME, two_wells(first, second))
    assert result["forward_v"] == pytest.approx(0.21, abs=1e-6)
    assert result["forward_well"] == well


@pytest.mark.parametrize("broken", [
    {},                                                                       # no well
    {"wa_0": (np.zeros(10), np.zeros(TIME.size))},                            # short voltage
    {"wa_0": (np.zeros(TIME.size), np.zeros(TIME.size - 1))},                 # short current
    {"wa_0": (np.where(TIME > 5e-6, np.nan, 0.0), np.zeros(TIME.size))},     # garbled sample
])
def test_well_figures_reject_bad_input(broken):
    with pytest.raises(wells.BenchError):
        wells.well_figures(TIME, broken)


# WORST OF RUNS
@pytest.mark.parametrize("startup, range_change, run", [(0.25, 0.19, "startup"), (0.19, 0.25, "range")])
def test_worst_run_in_both_orders(startup, range_change, run):
    results = {"startup": {"forward_v": startup}, "range": {"forward_v": range_change}}
    assert wells.worst(results, "forward_v") == (0.25, run)


def test_worst_of_nothing_fails():
    with pytest.raises(wells.BenchError):
        wells.worst({}, "forward_v")


# RISE TIME
# 0 to 1.25 V in a straight line over 100 us crosses 1.1 V at 88 us.
def test_rise_time_of_a_ramp():
    time = np.linspace(0, 150e-6, 3001)
    vout = np.minimum(1.25, 1.25 * time / 100e-6)
    assert wells.rise_time(time, vout) == pytest.approx(88e-6, rel=1e-6)
    assert wells.rise_time(time, np.minimum(1.25, 2 * vout)) == pytest.approx(44e-6, rel=1e-6)


def test_rise_time_never_reached_is_the_run_length():
    time = np.linspace(0, 150e-6, 301)
    assert wells.rise_time(time, np.full_like(time, 0.9)) == pytest.approx(150e-6)


def test_rise_time_from_a_charged_output_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(wells.BenchError):
        wells.rise_time(time, np.full_like(time, 1.2))


# RANGE CHANGE
def test_range_change_reads_after_the_switch():
    time = np.linspace(0, 200e-6, 2001)
    vout = np.full_like(time, 1.25)
    vout[(time > 100e-6) & (time < 101e-6)] = 1.18    # before the switch
    vout[(time > 160e-6) & (time < 161e-6)] = 1.21
    table = {"time": time, "v(vout)": vout}
    result = wells.output_figures("range", table, {"start": 50e-6, "switch": 150e-6}, 1.25)
    assert result["vout_min_v"] == pytest.approx(1.21)


# OVERSHOOT RUN
# Plates at 1 MHz that pause once or twice for 20 us in a 100-cycle run.
def paused_plates(pauses):
    time = np.arange(0, 100e-6, 5e-9)
    running = np.ones_like(time, bool)
    for start in pauses:
        running &= ~((time > start) & (time < start + 20e-6))
    phase = np.mod(time, 1e-6) < 0.5e-6
    phi1 = np.where(running & phase, 0.65, 0.0)
    phi2 = np.where(running & ~phase, 0.65, 0.0)
    vout = 1.25 + 0.01 * np.sin(2 * np.pi * time / 40e-6)
    return {"time": time, "v(vout)": vout, "v(vin)": np.full_like(time, 0.65),
            "v(xdut.phi1)": phi1, "v(xdut.phi2)": phi2}


def test_overshoot_counts_restarts():
    table = paused_plates([20.2e-6, 60.2e-6])
    result = wells.output_figures("overshoot", table, {"start": 0.0, "period": 1e-6, "cycles": 100}, 1.25)
    assert result["restarts"] == 2
    assert result["peak_v"] == pytest.approx(1.26, abs=1e-4)


def test_overshoot_with_one_restart_fails():
    table = paused_plates([20.2e-6])
    with pytest.raises(wells.BenchError):
        wells.output_figures("overshoot", table, {"start": 0.0, "period": 1e-6, "cycles": 100}, 1.25)


# NETLIST
def array(junction_net="vout", ports="vin vss phi1 phi2 vout", flip=False, extra=()):
    lines = [f".subckt pump_array {ports}"]
    for chain in "ab":
        for index in range(3):
            well = f"w{chain}[{index}]"
            pair = (junction_net, well) if (flip and index == 1) else (well, junction_net)
            lines.append(f"C{chain}{index} {pair[0]} {pair[1]} {0.30 + 0.01 * index:.2f}p")
            lines.append(f"Cs{chain}{index} {well} vss 0.59f")
            lines.append(f"Cn{chain}{index} n{chain}[{index + 1}] {well} 41.06f")
    lines += list(extra)
    lines.append(".ends")
    return "\n".join(["* array"] + lines + [".subckt other a b", "C1 wa[0] b 1p", ".ends"]) + "\n"


def diode_lines(text):
    return [line for line in text.splitlines() if line.lower().startswith("d")]


@pytest.mark.parametrize("net, ports", [("vout", "vin vss phi1 phi2 vout"),
                                        ("dnw", "vin vss phi1 phi2 vout")])
def test_junctions_found_on_their_own_net(net, ports):
    text, deep, diodes = wells.with_diodes(array(net, ports, flip=True), AREA, PERIMETER)
    assert deep == net
    assert sorted(diodes) == ["wa_0", "wa_1", "wa_2", "wb_0", "wb_1", "wb_2"]
    lines = diode_lines(text)
    assert len(lines) == 12
    # anode the p-well, cathode the deep n-well, in both orders of the capacitor
    for line in lines:
        words = line.split()
        assert wells.WELL.search(words[1]) and words[2] == net
    assert f"dwa_1 wa[1] {net} {wells.DIODE} area=857.6 pj=0" in lines
    assert f"dswa_1 wa[1] {net} {wells.SIDEWALL} area=153.1" in lines
    assert "Csa0 wa[0] vss 0.59f" in text
    assert "C1 wa[0] b 1p" in text
    assert not any(line.startswith("Ca") or line.startswith("Cb") for line in text.splitlines())


def test_continuation_lines_are_joined():
    text = array().replace("Ca0 wa[0] vout 0.30p", "Ca0 wa[0] vout\n+ 0.30p")
    text, deep, diodes = wells.with_diodes(text, AREA, PERIMETER)
    assert deep == "vout" and len(diodes) == 6


@pytest.mark.parametrize("text", [
    array().replace("Cb2 wb[2] vout 0.32p", "Cb2 wb[2] phi1 0.32p"),    # wells disagree
    array(extra=["Cx wa[0] vout 0.30p"]),                               # two junctions on one well
    array().replace("Ca1 wa[1] vout 0.31p", "Ca1 wa[1] vout 31p"),      # no junction's value
    array().replace("Ca2 wa[2] vout 0.32p", "Ca2 wa[2] vout 0.3x2p"),   # garbled value
    array().replace("pump_array", "pump_other"),                        # no array
    "\n".join(line for line in array().splitlines() if not line.startswith("Cb")),  # chain B lost
])
def test_netlist_faults_fail(text):
    with pytest.raises(wells.BenchError):
        wells.with_diodes(text, AREA, PERIMETER)


# WELL GEOMETRY FILE
def test_geometry_file_read(tmp_path):
    path = tmp_path / "pump_wells.txt"
    path.write_text("well_area_um2 = 857.5996\nwell_perimeter_um = 153.1\n")
    assert wells.read_wells(path) == pytest.approx((857.5996, 153.1))


@pytest.mark.parametrize("content", [
    None,                                                   # missing
    "well_area_um2 = 857.6\n",                              # no perimeter
    "well_area_um2 = 857.6\nwell_perimeter_um = 15x3\n",    # garbled
    "well_area_um2 = 857.6\nwell_perimeter_um = 20\n",      # no rectangle has it
    "well_area_um2 = -857.6\nwell_perimeter_um = 153.1\n",  # negative
])
def test_geometry_file_faults_fail(tmp_path, content):
    path = tmp_path / "pump_wells.txt"
    if content is not None:
        path.write_text(content)
    with pytest.raises(wells.BenchError):
        wells.read_wells(path)


# DIODE CARDS
CARD = """* kit card
.model sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor d
+ level = 3.0
+ cj = '0.00038945*1e-12*mult_a' ; Units: farad/meter^2
+ mj = 0.33982
+ pb = 0.58758 ; Units: volt
+ cjsw = '3.743e-010*1e-6*mult_p' ; Units: farad/meter
+ mjsw = 0.23357
+ php = 0.5348
+ cta = 0.0016157
+ ctp = 0.0008
+ tpb = 0.0025003
+ tphp = 0.001675
+ js = 1.4693e-017
+ jsw = 7.41e-018
+ n = 1.0791
+ eg = 1.17
+ xti = 3.0
"""


def test_sidewall_moves_into_the_bottom_wall():
    card = wells.sidewall_card(wells.card_parameters(CARD))
    words = dict(word.split("=", 1) for word in card.split()[3:])
    assert card.startswith(f".model {wells.SIDEWALL} d ")
    assert words["cj"] == "'3.743e-010*1e-6*mult_p'"
    assert (words["mj"], words["pb"], words["cta"], words["tpb"], words["js"]) == \
        ("0.23357", "0.5348", "0.0008", "0.001675", "7.41e-018")
    assert words["cjsw"] == "0" and words["jsw"] == "0"
    assert words["eg"] == "{1.17*1.0791}" and words["xti"] == "{3.0*1.0791}"


def test_card_without_sidewall_fails():
    with pytest.raises(wells.BenchError):
        wells.sidewall_card(wells.card_parameters(CARD.replace("+ jsw = 7.41e-018\n", "")))


def kit(tmp_path, process="ff"):
    tech = tmp_path / "pdk" / "libs.tech"
    (tech / "ngspice" / "parasitics").mkdir(parents=True)
    (tech / "ngspice" / wells.DIODE_CARD).write_text(CARD)
    (tech / "ngspice" / "corners" / process).mkdir(parents=True)
    (tech / "ngspice" / "corners" / process / "nonfet.spice").write_text(
        ".param\n"
        f"+ {wells.CORNER_PARAMETERS[0]} = 7.7428e-01 ; Units: farad/meter\n"
        f"+ {wells.CORNER_PARAMETERS[1]} = 9.1799e-01 ; Units: farad/meter\n")
    return tech


def test_combined_header_gets_the_corner_factors(tmp_path):
    tech = kit(tmp_path)
    header = tmp_path / "header.spice"
    header.write_text(f".include {tech}/combined/continuous/models_diodes.spice\n"
                      f".include {tech}/combined/corners/ff.spice\n")
    lines = wells.diode_lines(header, "ff")
    assert f".param {wells.CORNER_PARAMETERS[0]}=0.77428" in lines
    assert f".param {wells.CORNER_PARAMETERS[1]}=0.91799" in lines
    assert f".include {tech}/ngspice/{wells.DIODE_CARD}" in lines
    assert lines[-1].startswith(f".model {wells.SIDEWALL} d ")


def test_ngspice_header_keeps_its_own_corner_factors(tmp_path):
    tech = kit(tmp_path)
    header = tmp_path / "header.spice"
    header.write_text(f".include {tech}/ngspice/corners/ff.spice\n")
    lines = wells.diode_lines(header, "ff")
    assert not any(line.startswith(".param") for line in lines)
    assert f".include {tech}/ngspice/{wells.DIODE_CARD}" in lines


def test_header_of_another_corner_fails(tmp_path):
    tech = kit(tmp_path)
    header = tmp_path / "header.spice"
    header.write_text(f".include {tech}/combined/corners/ss.spice\n")
    with pytest.raises(wells.BenchError):
        wells.diode_lines(header, "ff")


# JUNCTION RUN
def junction_log(scale_current=1.0, scale_capacitance=1.0):
    lines = []
    for bias, capacitance, current in [(-1.3, 2.17e-13, -3.8e-12), (-0.6, 2.55e-13, -3.1e-12),
                                       (0.0, 3.31e-13, 0.0), (0.3, 4.48e-13, 3.09e-8),
                                       (0.4, 5.04e-13, 7.09e-7), (0.5, 5.60e-13, 1.63e-5),
                                       (0.6, 6.16e-13, 3.74e-4), (0.7, 6.72e-13, 8.58e-3)]:
        lines.append(f"capacitance {bias} {capacitance} {capacitance * scale_capacitance}")
        # reverse currents differ by the second diode's gmin and are not compared
        lines.append(f"current {bias} {current} {current * scale_current if current > 0 else 2 * current}")
    return "\n".join(lines) + "\n"


def test_pair_gap_of_an_exact_pair():
    assert wells.pair_gap(junction_log()) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("current, capacitance, gap", [(1.02, 1.0, 0.02), (1.0, 0.5, 0.5)])
def test_pair_gap_sees_the_worst(current, capacitance, gap):
    assert wells.pair_gap(junction_log(current, capacitance)) == pytest.approx(gap, rel=1e-6)


def test_pair_gap_of_a_cut_log_fails():
    with pytest.raises(wells.BenchError):
        wells.pair_gap("\n".join(junction_log().splitlines()[:4]))


# WAVEFORM FILE
def test_waveform_file_faults_fail(tmp_path):
    names = ["time", "v(vout)"]
    path = tmp_path / "wells.txt"
    with pytest.raises(wells.BenchError):
        wells.read_table(path, names)
    path.write_text(" time v(vout)\n 0 0.1\n 1e-9 0.2x\n")
    with pytest.raises(wells.BenchError):
        wells.read_table(path, names)
    path.write_text(" time v(vin)\n 0 0.1\n 1e-9 0.2\n")
    with pytest.raises(wells.BenchError):
        wells.read_table(path, names)
    path.write_text(" time v(vout)\n 0 0.1\n 1e-9 0.2\n 2e-9 0.3\n")
    assert wells.read_table(path, names)["v(vout)"] == pytest.approx([0.1, 0.2, 0.3])
