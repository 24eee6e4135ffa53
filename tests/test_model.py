import math
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
MODEL = ROOT / "model" / "harvest_pump.sv"
BENCH = ROOT / "model" / "harvest_pump_tb.sv"
CASES = ROOT / "tests" / "cases"
HAND = CASES / "model_hand.params"
BOLTZMANN_OVER_Q = 8.617333262e-5
NAMES = ["stages", "c_stage", "freq", "vin", "swing", "conduction", "i_s", "slope_n", "temp_c",
         "alpha_t", "alpha_b", "i_cmp", "i_clock"]

# HAND-WORKED CASE
# N = 4, C = 10 pF, f = 1 MHz, D = 1, I_S = 20 nA, n V_T = 25 mV, alpha_T = 0.25,
# alpha_B = 0.1, vin = swing = 0.5 V, i_cmp = 100 nA, i_clock = 200 nA, vout = 1.2 V.
# (1 + alpha_T) f C / D = 12.5 uA/V and 4^(1/5) = 1.319508, so equation (5) gives
#   0.025 ln(1.319508 * 12.5e-6 * 0.025 / 20e-9) = 0.025 ln(20.61731) = 0.025 * 3.026131 = 75.6533 mV
#   plus 20e-9 / (2 * 12.5e-6) = 0.8 mV, so V_TH,eff = 76.4533 mV.
# Equation (4): 0.5 + 4 * 0.5 / 1.25 - 5 * 0.0764533 = 0.5 + 1.6 - 0.3822664 = 1.7177336 V.
# Equation (3): 4 / 12.5e-6 = 320 kohm.
# Equation (2): (1.7177336 - 1.2) / 320e3 = 1.617918 uA, less 0.1 uA for the comparator = 1.517918 uA.
# Equation (6): (4 / 1.25 + 1) * 1.617918 = 6.795254 uA, parasitics (0.2 + 0.1) * 1e6 * 4 * 10e-12 * 0.5
#   = 6 uA, leakage 4 * 20 nA / 2 = 0.04 uA and the clock's 0.2 uA, in all 13.035254 uA.
NVT = 0.025
VTH_EFF = 0.0764533
V_MAX = 1.7177336
R_PMP = 320e3
HAND_PRINTS = {"vth_eff_v": VTH_EFF, "v_max_v": V_MAX, "r_pmp_kohm": 320.0,
               "iout_ua": 1.517918, "iin_ua": 13.035254}

# Deliberate test bugs. Each is applied to a copy of the model, never to the model itself.
MUTANTS = {
    "stage capacitance doubled": ('c_stage    = values[param_index("c_stage")];',
                                  'c_stage    = 2 * values[param_index("c_stage")];'),
    "clock frequency doubled": ('freq       = values[param_index("freq")];',
                                'freq       = 2 * values[param_index("freq")];'),
    "leakage term with its sign swapped": ("+ i_s / (2 * freq * c_stage * (1 + alpha_t));",
                                           "- i_s / (2 * freq * c_stage * (1 + alpha_t));"),
}


def compile_bench(directory, model=MODEL):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not on PATH"
    directory.mkdir(parents=True, exist_ok=True)
    image = directory / "tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(model), str(BENCH)],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    return image


@pytest.fixture(scope="session")
def bench(tmp_path_factory):
    return compile_bench(tmp_path_factory.mktemp("model"))


def simulate(image, *plusargs):
    return subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True, timeout=60)


def prints(run, names):
    assert run.returncode == 0, run.stdout + run.stderr
    assert "ERROR" not in run.stdout + run.stderr, run.stdout + run.stderr
    found = {}
    for line in run.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            assert match[1] not in found, f"{match[1]} printed twice"
            found[match[1]] = float(match[2])
    assert sorted(found) == sorted(names), run.stdout
    return found


def held(image, params, vout=1.2):
    run = simulate(image, f"+params={params}", "+mode=held", f"+vout={vout}")
    return prints(run, HAND_PRINTS)


def regulate(image, params, iload, vstart, cycles=400, vref=1.25, cout=1e-10):
    run = simulate(image, f"+params={params}", "+mode=regulate", f"+iload={iload}", f"+vref={vref}",
                   f"+cout={cout}", f"+cycles={cycles}", f"+vstart={vstart}")
    return prints(run, ["vout_min_v", "vout_max_v", "vout_mean_v"])


def variant(tmp_path, base=HAND, drop=(), extra=(), **changes):
    lines = []
    for line in base.read_text().splitlines():
        name = line.split("=")[0].strip()
        if name in drop:
            continue
        if name in changes:
            line = f"{name} = {changes.pop(name)}"
        lines.append(line)
    assert not changes, f"not in {base.name}: {sorted(changes)}"
    path = tmp_path / f"variant_{len(list(tmp_path.glob('variant_*')))}.params"
    path.write_text("\n".join([*lines, *extra]) + "\n")
    return path


def misses(found, expected, rel):
    return [name for name, value in expected.items() if found[name] != pytest.approx(value, rel=rel)]


# EQUATIONS
def test_hand_worked_case(bench):
    found = held(bench, HAND)
    assert not misses(found, HAND_PRINTS, 1e-3), found


@pytest.mark.parametrize("mutant", sorted(MUTANTS))
def test_hand_case_catches_mutant(tmp_path, mutant):
    original, wrong = MUTANTS[mutant]
    text = MODEL.read_text()
    assert text.count(original) == 1, f"mutant site not found: {original}"
    model = tmp_path / "harvest_pump.sv"
    model.write_text(text.replace(original, wrong))
    found = held(compile_bench(tmp_path, model), HAND)
    assert misses(found, HAND_PRINTS, 1e-3), f"{mutant} passes the hand-worked case"


STOPPED_BENCH = """
module stopped_tb;
  real vout = 1.2, iout, iin;
  logic run = 1'b0;
  harvest_pump dut (.vout(vout), .run(run), .iout(iout), .iin(iin));
  initial begin
    wait (dut.ready);
    #1;
    $display("iout_ua = %.6g", iout * 1e6);
    $display("iin_ua = %.6g", iin * 1e6);
    $finish;
  end
endmodule
"""


def test_stopped_pump_draws_leakage_and_comparator(tmp_path):
    # With run low the diodes pass nothing, so iout is -i_cmp = -0.1 uA and iin
    # keeps only the leakage N I_S / 2 = 0.04 uA.
    bench = tmp_path / "stopped_tb.sv"
    bench.write_text(STOPPED_BENCH)
    image = tmp_path / "stopped.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(MODEL), str(bench)],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    found = prints(simulate(image, f"+params={HAND}"), ["iout_ua", "iin_ua"])
    assert found["iout_ua"] == pytest.approx(-0.1, rel=1e-6)
    assert found["iin_ua"] == pytest.approx(0.04, rel=1e-6)


def test_stopped_pump_discharges_output(bench):
    # A reference under vout keeps the clock stopped, and the comparator's 100 nA
    # alone takes 0.5 mV a half period from 100 pF, 50 mV over 50 cycles.
    found = regulate(bench, HAND, iload=0, vstart=1.2, cycles=50, vref=0.1)
    assert found["vout_min_v"] == pytest.approx(1.15, rel=1e-6)
    assert found["vout_max_v"] == pytest.approx(1.15 + 99 * 0.0005, rel=1e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_threshold_shift_moves_current(bench, tmp_path, sign):
    # R7: dividing I_S by exp(10 mV / nvt) raises V_TH,eff by 10 mV. The leakage
    # term of this case is under 1 uV, so the shift is 10 mV to well within 1 %.
    base = CASES / "model_ss_cold.params"
    nvt = 1.3807 * BOLTZMANN_OVER_Q * 273.15
    shifted = variant(tmp_path, base, i_s=repr(66.7e-12 * math.exp(-sign * 0.010 / nvt)))
    before, after = held(bench, base), held(bench, shifted)
    assert after["r_pmp_kohm"] == pytest.approx(before["r_pmp_kohm"], rel=1e-6)
    assert after["vth_eff_v"] - before["vth_eff_v"] == pytest.approx(sign * 0.010, rel=0.02)
    expected = -sign * (9 + 1) * 0.010 / (before["r_pmp_kohm"] * 1e3) * 1e6
    assert after["iout_ua"] - before["iout_ua"] == pytest.approx(expected, rel=0.02)


@pytest.mark.parametrize("conduction", [0.8, 0.5])
def test_conduction_raises_threshold(bench, tmp_path, conduction):
    # f/D sits in the log term only, so V_TH,eff rises by exactly nvt ln(1/D) and
    # V_MAX falls by N + 1 times that. At D = 0.8 this is 5.5786 mV.
    found = held(bench, variant(tmp_path, conduction=conduction))
    rise = NVT * math.log(1 / conduction)
    assert found["vth_eff_v"] - VTH_EFF == pytest.approx(rise, rel=1e-4)
    assert V_MAX - found["v_max_v"] == pytest.approx(5 * rise, rel=1e-4)
    assert found["r_pmp_kohm"] == pytest.approx(320.0, rel=1e-6)


# REGULATION
def test_strong_pump_holds_reference(bench):
    # Stopped, vout falls by (i_cmp + iload) dt / cout = 200 nA * 0.5 us / 100 pF = 1 mV a step.
    # Running just under 1.25 V, the pump gives (1.7177336 - 1.249) / 320e3 = 1.4648 uA,
    # so vout rises by at most (1.4648 - 0.2) * 0.5 us / 100 pF = 6.324 mV a step.
    found = regulate(bench, HAND, iload=100e-9, vstart=1.2)
    assert 1.25 - 0.001 - 1e-6 <= found["vout_min_v"] < 1.25
    assert 1.25 <= found["vout_max_v"] <= 1.25 + 0.006324
    assert found["vout_min_v"] <= found["vout_mean_v"] <= found["vout_max_v"]


def test_weak_pump_settles_below_reference(bench):
    # V_MAX = 0.5 + 4 * 0.35 / 1.25 - 5 * 0.0764533 = 1.2377336 V, under the 1.25 V reference,
    # so the clock never stops and vout settles at 1.2377336 - 320e3 * (100 nA + 100 nA) = 1.1737336 V.
    # R_PMP cout is 32 us, so 400 cycles are 12.5 time constants from 0.5 V.
    found = held(bench, CASES / "model_weak.params")
    assert found["v_max_v"] == pytest.approx(1.2377336, rel=1e-5)
    found = regulate(bench, CASES / "model_weak.params", iload=100e-9, vstart=0.5)
    for name in ("vout_min_v", "vout_max_v", "vout_mean_v"):
        assert found[name] == pytest.approx(1.1737336, abs=1e-3)


# BAD PARAMETERS
def expect_fatal(run, *words):
    output = run.stdout + run.stderr
    assert run.returncode != 0, output
    for word in words:
        assert word in output, f"'{word}' not in: {output}"


@pytest.mark.parametrize("name", NAMES)
def test_missing_parameter(bench, tmp_path, name):
    path = variant(tmp_path, drop=(name,))
    expect_fatal(simulate(bench, f"+params={path}", "+mode=held", "+vout=1.2"),
                 str(path), f"parameter {name} is missing")


@pytest.mark.parametrize("changes, extra, message", [
    ({}, ["i_leak = 1e-12"], "unknown parameter 'i_leak'"),
    ({}, ["freq = 1e6"], "parameter freq is given twice"),
    ({}, ["stages 4"], "expected 'name = value'"),
    ({"i_s": "abc"}, [], "parameter i_s is not a finite number"),
    ({"i_s": "nan"}, [], "parameter i_s is not a finite number"),
    ({"i_s": "1e-12x"}, [], "parameter i_s is not a finite number"),
    ({"i_s": "1e400"}, [], "parameter i_s is not a finite number"),
    ({"i_s": ""}, [], "parameter i_s is not a finite number"),
    ({"stages": "0"}, [], "parameter stages must be positive"),
    ({"stages": "-4"}, [], "parameter stages must be positive"),
    ({"stages": "4.5"}, [], "parameter stages must be a whole number"),
    ({"freq": "0"}, [], "parameter freq must be positive"),
    ({"freq": "-1e6"}, [], "parameter freq must be positive"),
    ({"conduction": "0"}, [], "parameter conduction must be positive"),
    ({"conduction": "1.5"}, [], "parameter conduction must not exceed 1"),
    ({"alpha_b": "-0.1"}, [], "parameter alpha_b must not be negative"),
    ({"temp_c": "-300"}, [], "parameter temp_c must be above -273.15 C"),
])
def test_bad_parameter(bench, tmp_path, changes, extra, message):
    path = variant(tmp_path, extra=extra, **changes)
    expect_fatal(simulate(bench, f"+params={path}", "+mode=held", "+vout=1.2"), str(path), message)


def test_cold_corner_is_accepted(bench, tmp_path):
    # 0 C and below are ordinary corners, so temp_c only has to be above absolute zero.
    found = held(bench, variant(tmp_path, temp_c="-40"))
    assert found["vth_eff_v"] < VTH_EFF


def test_missing_file(bench, tmp_path):
    path = tmp_path / "none.params"
    expect_fatal(simulate(bench, f"+params={path}", "+mode=held", "+vout=1.2"), str(path), "cannot open")


# BAD PLUSARGS
REGULATE = ["+mode=regulate", "+iload=1e-7", "+vref=1.25", "+cout=1e-10", "+cycles=400", "+vstart=1.2"]


@pytest.mark.parametrize("plusargs, message", [
    (["+mode=held", "+vout=1.2"], "plusarg +params=FILE is missing"),
    ([f"+params={HAND}", "+vout=1.2"], "plusarg +mode is missing"),
    ([f"+params={HAND}", "+mode=hold", "+vout=1.2"], "plusarg +mode must be held or regulate"),
    ([f"+params={HAND}", "+mode=held"], "plusarg +vout is missing"),
    ([f"+params={HAND}", "+mode=held", "+vout=abc"], "plusarg +vout is not a finite number"),
    ([f"+params={HAND}", "+mode=held", "+vout=1.2V"], "plusarg +vout is not a finite number"),
    ([f"+params={HAND}", *REGULATE[:3], *REGULATE[4:]], "plusarg +cout is missing"),
    ([f"+params={HAND}", *REGULATE[:4], "+cycles=abc", REGULATE[5]], "plusarg +cycles is not a finite number"),
    ([f"+params={HAND}", *REGULATE[:4], "+cycles=40.5", REGULATE[5]], "plusarg +cycles must be a whole number"),
    ([f"+params={HAND}", *REGULATE[:3], "+cout=0", *REGULATE[4:]], "plusarg +cout must be positive"),
])
def test_bad_plusarg(bench, plusargs, message):
    expect_fatal(simulate(bench, *plusargs), message)
