import math
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import sizing  # noqa: E402

CASES = ROOT / "tests" / "cases"
BOLTZMANN_OVER_Q = 8.617333262e-5


def hand_case():
    """Inputs of the hand-worked case, with n V_T = 25 mV exactly."""
    return {
        "supply": {"vdd": 0.5, "vpp": 1.0, "ipp_target": 2.2588e-8},
        "clock": {"frequency": 1.0e5},
        "device": {"is_per_um": 1e-15, "slope_n": 1.0,
                   "temp_c": 0.025 / BOLTZMANN_OVER_Q - 273.15,
                   "c_top_per_um": 0.0, "alpha_b": 0.0},
        "capacitor": {"density": 2e-15, "low_factor": 1.0},
        "design": {"vth_eff": 0.2, "width_um": 1000},
        "startup": {"c_load": 1e-15, "i_load": 0.0, "v_target": 1.0, "t_max": 1.0, "frequency": 1.0e5,
                    "transfer_fraction": 1.0},
    }


# HAND-WORKED CASE
def test_hand_worked_case():
    # N_min = (1.0 - 0.5 + 0.2) / (0.5 - 0.2) = 2.333, so N_opt = ceil(3.733) = 4.
    # Equation (5) with I_S = 1e-15 A/um * 1000 um = 1 pA and 4^(1/5) = 1.31951:
    #   0.2 = 0.025 ln(1.31951 fC 0.025 / 1e-12) + 1e-12 / (2 fC)
    # The leakage term is 5.5 uV, so ln(...) = 7.99978 and
    #   fC = exp(7.99978) * 1e-12 / (1.31951 * 0.025) = 9.0345e-8.
    # At f = 100 kHz, C = 0.90345 pF. V_MAX = 5 * 0.5 - 5 * 0.2 = 1.5 V and
    # R_PMP = 4 / (C f) = 44.27 Mohm, so I_PP = 0.5 / 44.27M = 11.294 nA and
    # the 22.588 nA target gives S_F = 2: C = 1.8069 pF and W = 2000 um.
    result = sizing.size(sizing.check(hand_case()))
    assert result["n_first_pass"] == 4
    assert result["n_opt"] == 4
    assert result["fc_solved"] == pytest.approx(9.0345e-8, rel=2e-3)
    assert result["s_f"] == pytest.approx(2.0, rel=2e-3)
    assert result["c_stage_pf"] == pytest.approx(1.8069, rel=2e-3)
    assert result["width_um"] == pytest.approx(2000, rel=2e-3)
    assert result["startup_scale"] == 1.0


def test_leakage_term_sets_fc():
    # Here the reverse-leakage term is most of V_TH,eff, so a lost factor of 2
    # in I_S / (2 fC (1 + alpha_T)) moves fC far outside 1 %.
    # 0.02 = 0.025 ln(1.31951 fC 0.025 / 1e-9) + 1e-9 / (2 fC)
    # fC = 4.18e-8 gives 0.0080318 + 0.0119617 = 0.0199935 and
    # fC = 4.19e-8 gives 0.0080915 + 0.0119332 = 0.0200247, so fC = 4.1821e-8.
    fc = sizing.solve_fc(0.02, 4, 0.0, 1e-9, 0.025)
    assert fc == pytest.approx(4.1821e-8, rel=1e-2)
    # without the leakage term the same threshold needs exp(0.8) / 3.2988e7 = 6.75e-8
    assert abs(fc - 6.75e-8) / 6.75e-8 > 0.3


def test_fc_factor_of_two_is_caught():
    fc = sizing.solve_fc(0.2, 4, 0.0, 1e-12, 0.025)
    for wrong in (fc / 2, 2 * fc):
        assert wrong != pytest.approx(9.0345e-8, rel=2e-3)


# REVIEW CASES
def test_review_stage_count():
    # N_min = (1.25 - 0.55 + 0.28) / (0.55 / 1.1 - 0.28) = 4.4545, 1.6 N_min = 7.13
    assert sizing.n_min(0.55, 1.25, 0.28, 0.1) == pytest.approx(4.4545, rel=1e-4)
    assert sizing.n_opt(0.55, 1.25, 0.28, 0.1) == 8


def test_cap_low_rise_time_is_slow():
    # A 20 pF plate read at the low-cap density is 17.8 pF; with N = 6, alpha_T = 0.05,
    # a 0.75 MHz clock and I_S chosen so that V_TH,eff is about 0.25 V,
    # R_PMP = 6 / (1.05 * 17.8p * 0.75M) = 428 kohm and the rise to 1.1 V takes about 108 us.
    nvt = sizing.thermal_voltage(0, 1.38)
    c_low = 20e-12 * 0.89
    vth = sizing.vth_eff(c_low * 0.75e6, 6, 0.05, 2.4e-10, nvt)
    assert vth == pytest.approx(0.25, abs=0.01)
    rise = sizing.rise_time(0.55, 6, 0.05, c_low, 0.75e6, 2.4e-10, nvt, 100e-12, 1.5e-6, 1.1)
    assert 100e-6 < rise < 151e-6


def test_cap_low_raises_scale_factor():
    result = sizing.size(sizing.load(CASES / "sizing_cap_low.toml"))
    assert result["rise_first_us"] > 100
    assert result["startup_scale"] > 1
    assert result["rise_us"] <= 70


# TRANSFER FRACTION OF THE CLOCK CHAIN
def test_transfer_fraction_scales_the_rise():
    # Unloaded, the final level stays put and tau = R_PMP C_load / transfer, so
    # half the transfer doubles the rise time exactly.
    nvt = sizing.thermal_voltage(0, 1.38)
    args = (0.55, 9, 0.04, 16e-12, 1e6, 2.4e-10, nvt, 100e-12, 0.0, 1.1)
    assert sizing.rise_time(*args, transfer=0.5) == pytest.approx(2 * sizing.rise_time(*args), rel=1e-9)


def test_transfer_fraction_raises_the_pump():
    full = sizing.load(ROOT / "model" / "sizing.toml")
    full["startup.transfer_fraction"] = 1.0
    reduced = dict(full, **{"startup.transfer_fraction": 0.8})
    ideal, real = sizing.size(full), sizing.size(reduced)
    assert real["c_stage_pf"] > ideal["c_stage_pf"] / 0.8
    assert real["rise_us"] <= 70


def test_transfer_fraction_above_one_fails():
    data = hand_case()
    data["startup"]["transfer_fraction"] = 1.2
    with pytest.raises(sizing.SizingError, match="transfer_fraction must not exceed 1"):
        sizing.check(data)


def test_rise_time_never_reached():
    nvt = sizing.thermal_voltage(0, 1.38)
    assert sizing.rise_time(0.55, 6, 0.05, 2e-12, 0.75e6, 2.4e-10, nvt, 100e-12, 1.5e-6, 1.1) == math.inf


# BAD INPUTS
@pytest.mark.parametrize("table, key, value, message", [
    ("supply", "vdd", None, "missing input supply.vdd"),
    ("device", "is_per_um", "fast", "input device.is_per_um is not a number"),
    ("design", "vth_eff", float("nan"), "input design.vth_eff is not a number"),
    ("clock", "frequency", -1e6, "input clock.frequency must be positive"),
    ("device", "slope_n", True, "input device.slope_n is not a number"),
])
def test_bad_input_names_it(table, key, value, message):
    data = hand_case()
    if value is None:
        del data[table][key]
    else:
        data[table][key] = value
    with pytest.raises(sizing.SizingError, match=message):
        sizing.check(data)


def test_missing_table():
    data = hand_case()
    del data["startup"]
    with pytest.raises(sizing.SizingError, match=r"missing table \[startup\]"):
        sizing.check(data)


def test_garbled_file_fails(tmp_path):
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[supply]\nvdd = 0.55\nvpp = = 1.25\n")
    with pytest.raises(sizing.SizingError, match="not valid TOML"):
        sizing.load(garbled)


def test_command_line_fails_on_missing_file(tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "model" / "sizing.py"), str(tmp_path / "none.toml")],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "not found" in run.stderr


def test_product_inputs_give_the_drawn_pump():
    result = sizing.size(sizing.load(ROOT / "model" / "sizing.toml"))
    # drawn as 6 stacked MIM units of 30 um in each chain and 740 um of diode a chain
    assert result["n_opt"] == 9
    assert result["c_stage_pf"] == pytest.approx(2 * 6 * 30 ** 2 * 4e-3, rel=0.03)
    assert result["width_um"] == pytest.approx(2 * 740, rel=0.01)


# STACKED MIM
def test_stacked_density_halves_the_area():
    stacked = sizing.load(ROOT / "model" / "sizing.toml")
    single = dict(stacked, **{"capacitor.density": stacked["capacitor.density"] / 2})
    two, one = sizing.size(stacked), sizing.size(single)
    assert two["c_stage_pf"] == one["c_stage_pf"]
    assert two["mim_area_um2"] == pytest.approx(one["mim_area_um2"] / 2, rel=1e-12)


def test_layout_sizes_fit_the_floorplan(tmp_path):
    # The layout script takes the unit count from the density in this file,
    # in three columns of 30 um units, and draws each diode in two rows.
    path = tmp_path / "pump_size.tcl"
    sizing.write_tcl(sizing.size(sizing.load(ROOT / "model" / "sizing.toml")), path)
    sizes = {}
    for line in path.read_text().splitlines():
        if line.startswith("set "):
            _, name, value = line.split()
            sizes[name] = float(value)
    assert sizes["mim_density_ff_um2"] == pytest.approx(4.0)
    units = round(sizes["stage_cap_pf"] / 2 / (30 ** 2 * sizes["mim_density_ff_um2"] * 1e-3))
    fingers = round(sizes["diode_width_um"] / 2 / 5)
    assert units == 6 and units % 3 == 0
    assert fingers == 148 and fingers % 2 == 0
