#!/usr/bin/env python3
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import fit  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "model"
PRESET = ROOT / "benches" / "stage_preset.spice"
BOLTZMANN_OVER_Q = 8.617333262e-5  # V/K
VHOLD = 1.2
ILOAD_LO = 0.15e-6
COUT = 100e-12
MIDDLE = 5                # stage of chain A that the stage run copies
LOWEST_SPECIFIED_VIN = 0.55
SPICE_INIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
              "set ngbehavior=hsa"]

# RUN LENGTHS, IN CLOCK PERIODS
CLOCK_CYCLES, CLOCK_WINDOW = 24, 4
STAGE_CYCLES, STAGE_WINDOW = 20, 2
# From the stage preset the first p-wells come down to their level in about
# 60 periods at ss, 0 C, so the held run counts its last 20 of 100.
HELD_CYCLES, HELD_WINDOW = 100, 20
START_RAMP, START_FROM, START_CYCLES = 70, 150, 300
REGULATE_CYCLES = 400


class BenchError(RuntimeError):
    pass


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP",
             "SIGNOFF_VREF"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not set: " + ", ".join(missing))
    return {name: os.environ[name] for name in names}


# NETLIST OF THE DRAWN ARRAY
def array_lines(netlist):
    text = pathlib.Path(netlist).read_text().replace("\n+", " ")
    inside, lines = False, []
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == "pump_array":
            inside = True
        elif words[0].lower() == ".ends" and inside:
            return lines
        elif inside and not line.startswith("*"):
            lines.append(words)
    raise BenchError(f"no subcircuit pump_array in {netlist}")


def capacitor_value(text):
    match = re.fullmatch(r"([0-9.eE+-]+)([fpnu]?)", text)
    if not match:
        raise BenchError(f"unreadable capacitance {text}")
    return float(match.group(1)) * {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}[match.group(2)]


def array_structure(lines):
    """Stage count, the phase of every stage node and the element lines of each stage capacitor."""
    mim = {}
    wiring = []
    for words in lines:
        name = words[0]
        if name[0] in "xX" and any("cap_mim" in word for word in words):
            mim.setdefault(frozenset(words[1:3]), []).append(words)
        elif name[0] in "cC":
            wiring.append((words[1], words[2], capacitor_value(words[3])))
    phase = {}
    for pair, units in mim.items():
        plates = [net for net in pair if net in ("phi1", "phi2")]
        nodes = [net for net in pair if net not in ("phi1", "phi2")]
        if len(plates) != 1 or len(nodes) != 1:
            continue
        node = nodes[0]
        if len(units) > len(mim.get(frozenset((node, phase.get(node))), [])):
            phase[node] = plates[0]
    stages = sorted(int(m.group(1)) for node in phase if (m := re.fullmatch(r"na\[(\d+)\]", node)))
    if not stages or stages != list(range(1, len(stages) + 1)):
        raise BenchError("chain A's stage nodes na[1..N] are not all on a phase capacitor")
    return len(stages), phase, mim, wiring


def bottom_plate_capacitance(wiring):
    quiet = {"vss", "vin", "vout", "dnw"}
    return sum(value for a, b, value in wiring
               if (a in ("phi1", "phi2") and b in quiet) or (b in ("phi1", "phi2") and a in quiet))


def stage_parts(phase, mim, wiring, plates, levels, period, ncycle, vhold, middle):
    """Element lines of the stage run: plates, end levels, both stage capacitors, their wiring loads."""
    own = phase[f"na[{middle}]"]
    other = "phi2" if own == "phi1" else "phi1"
    plate_of = {own: "p1", other: "p2"}
    local = {f"na[{middle - 1}]": "n0", f"na[{middle}]": "n1", f"na[{middle + 1}]": "n2",
             f"na[{middle + 2}]": "n3"}
    parts = [f".param period={period:.6e} ncycle={ncycle} vhold={vhold}"]
    parts += [f".param {name}={value:.6f}" for name, value in levels.items()]

    for name, (times, values) in plates.items():
        points = " ".join(f"{t:.6e} {v:.6f}" for t, v in zip(times, values))
        parts.append(f"v{name} {name} 0 pwl({points}) r=0")

    # stage capacitors, once in the chain and once alone for the AC value
    for node, plate in ((f"na[{middle}]", "p1"), (f"na[{middle + 1}]", "p2")):
        rename = {node: local[node], phase[node]: plate}
        for words in mim[frozenset((node, phase[node]))]:
            parts.append(" ".join([f"{words[0]}_{local[node]}"] + [rename[net] for net in words[1:3]] + words[3:]))
    rename = {f"na[{middle}]": "captop", own: "0"}
    for words in mim[frozenset((f"na[{middle}]", own))]:
        parts.append(" ".join([f"{words[0]}_cap"] + [rename[net] for net in words[1:3]] + words[3:]))

    # wiring loads of n1 and n2: to a chain node that the run holds, else to the
    # plate that the far net follows, else to ground
    def far(net):
        if net in local:
            return local[net]
        if net in plate_of:
            return plate_of[net]
        if net in phase:
            return plate_of[phase[net]]
        return "0"

    nodes = (f"na[{middle}]", f"na[{middle + 1}]")
    for count, (a, b, value) in enumerate(wiring):
        if a not in nodes and b not in nodes:
            continue
        near, far_net = (a, b) if a in nodes else (b, a)
        node, target = local[near], far(far_net)
        if target == node:
            continue
        if far_net == phase[near]:
            # part of the stage capacitor
            parts.append(f"cstage{count} {node} {target} {value:.6e}")
            if near == f"na[{middle}]":
                parts.append(f"cstage{count}_cap captop 0 {value:.6e}")
        else:
            parts.append(f"cwire{count} {node} {target} {value:.6e}")
    return "\n".join(parts)


def printed(text):
    """Figures that a deck or the model printed as 'name = value' lines."""
    return {match.group(1): match.group(2) for match in re.finditer(r"^(\w+) = (\S+)\s*$", text, re.M)}


# NGSPICE
def spice_init(folder):
    (folder / ".spiceinit").write_text("\n".join(SPICE_INIT) + "\n")


def run_deck(folder, name, env, params, parts="", includes=(), expect=(), data=None, tag=None):
    body = (BENCHES / f"{name}.spice").read_text().splitlines()
    lines = [body[0], f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}"]
    lines += [f".include {path}" for path in includes]
    lines += [f".param {key}={value}" for key, value in params.items()]
    if parts:
        lines.append(parts)
    lines += body[1:]
    deck = folder / f"{tag or name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    log = folder / f"{tag or name}.log"
    environ = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environ,
                                stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice stopped on {deck} with code {result.returncode} (see {log})")
    for bad in ("simulation(s) aborted", "doAnalyses:", "Error:", "error on line"):
        if bad in text:
            raise BenchError(f"ngspice reported '{bad}' on {deck} (see {log})")
    figures = printed(text)
    values = {}
    for key in expect:
        try:
            values[key] = float(figures[key])
        except (KeyError, ValueError):
            raise BenchError(f"{deck} printed no number for {key} (see {log})") from None
        if not math.isfinite(values[key]):
            raise BenchError(f"{deck} printed {key} = {figures[key]}")
    if data is not None:
        path = folder / data
        if not path.exists():
            raise BenchError(f"{deck} wrote no {data} (see {log})")
        table = np.loadtxt(path, skiprows=1)
        if table.ndim != 2 or len(table) < 10:
            raise BenchError(f"{path} holds too few rows")
        values["data"] = table
    return values


# MODEL IN ICARUS
def compile_model(folder):
    vvp = folder / "harvest_pump_tb.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(ROOT / "model" / "harvest_pump.sv"),
                             str(ROOT / "model" / "harvest_pump_tb.sv")], capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError("iverilog failed:\n" + result.stdout + result.stderr)
    return vvp


def run_model(vvp, params_file, *plusargs):
    result = subprocess.run(["vvp", "-n", str(vvp), f"+params={params_file}", *plusargs],
                            capture_output=True, text=True)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise BenchError(f"the model stopped on {params_file}:\n{result.stdout}{result.stderr}")
    return {key: float(value) for key, value in printed(result.stdout).items()}


# ONE RANGE
def characterise(folder, env, structure, vvp, high_range, temp_c):
    stages, phase, mim, wiring = structure
    folder.mkdir(parents=True, exist_ok=True)
    spice_init(folder)
    period_nominal = 1e-6 if high_range else 1e-5
    common = {"high_range": high_range, "vhold": VHOLD}

    # clock chain on the array
    clock = run_deck(folder, "clock", env, dict(common, ncycle=CLOCK_CYCLES), includes=[PRESET],
                     data="clock.txt")["data"]
    time = clock[:, 0]
    window = time >= time[-1] - (CLOCK_WINDOW + 0.5) * period_nominal
    plates = fit.plate_figures(time[window], clock[window, 1], clock[window, 2])
    inside = (time >= plates["start"]) & (time <= plates["stop"])
    span = plates["stop"] - plates["start"]
    vin = float(np.trapezoid(clock[inside, 3], time[inside]) / span)
    i_gen, i_drv = clock[inside, 4], clock[inside, 5]
    i_out = np.clip(clock[inside, 6], 0, None) + np.clip(clock[inside, 7], 0, None)
    own_charge = i_drv - np.minimum(i_out, i_drv)
    i_clock = float(np.trapezoid(i_gen + own_charge, time[inside]) / span)

    # last whole period of both plates
    rises = fit.crossings(time, clock[:, 1], 0.5 * sum(fit.plate_levels(clock[window, 1])))
    t0, t1 = rises[-2], rises[-1]
    grid = np.linspace(t0, t1, 501)
    phi = {"phi1": np.interp(grid, time, clock[:, 1]), "phi2": np.interp(grid, time, clock[:, 2])}

    # STAGE RUNS
    # The neighbours sit where the chain with vout at VHOLD puts them: first for
    # a guessed diode drop, then for the drop that the model gives with the
    # first run's figures. The second drop is run twice, with the middle diode
    # conducting in each half period, because the ring's duty is not 50 % at the
    # weak corner and the model's one diode stands for both.
    thermal = BOLTZMANN_OVER_Q * (temp_c + 273.15)
    vth = 0.25
    results = []
    for middle, last_pass in ((MIDDLE, False), (MIDDLE, True), (MIDDLE - 1, True)):
        own = phase[f"na[{middle}]"]
        other = "phi2" if own == "phi1" else "phi1"
        shape = {"p1": (grid - t0, phi[own]), "p2": (grid - t0, phi[other])}
        rise = (VHOLD - vin + (stages + 1) * vth) / stages  # node move between half-period ends
        low_end = [vin - vth + (node - 1) * (rise - vth) for node in range(middle - 1, middle + 3)]
        levels = {
            "level0": low_end[0],
            "level3": low_end[3],
            "share": rise / plates["swing"],
            "start1": low_end[1] + rise * phi[own][0] / plates["swing"],
            "start2": low_end[2] + rise * phi[other][0] / plates["swing"],
        }
        parts = stage_parts(phase, mim, wiring, shape, levels, t1 - t0, STAGE_CYCLES, VHOLD, middle)
        stage = run_deck(folder, "stage", env, {}, parts=parts, expect=["c_stage_pf"], data="stage.txt")
        table = stage["data"]
        time_s = table[:, 0]
        last = time_s >= time_s[-1] - STAGE_WINDOW * (t1 - t0)
        _, p1, p2, n1, n2, current = fit.uniform(time_s[last], *(table[last, k] for k in range(1, 6)),
                                                      points_per_period=2000, period=t1 - t0)
        low1, high1 = fit.plate_levels(p1)
        low2, high2 = fit.plate_levels(p2)
        settle = 0.05
        conducting = (p1 >= high1 - settle * (high1 - low1)) & (p2 <= low2 + settle * (high2 - low2))
        i_s, nvt = fit.fit_diode(n1[conducting] - n2[conducting], current[conducting])
        c_chain = stage["c_stage_pf"] * 1e-12

        # alpha_T from the charge balance of both nodes: between the ends of its
        # two half periods a node moves by (plate move - q/C)/(1 + alpha_T)
        ripple = float(np.mean(current)) * (t1 - t0) / c_chain
        alphas = []
        for plate, far_plate, node in ((p1, p2, n1), (p2, p1, n2)):
            node_move, plate_move = fit.end_moves(plate, far_plate, node)
            alphas.append((plate_move - ripple) / node_move - 1)
        alpha = float(np.mean(alphas))
        if not 0 <= alpha < 1:
            raise BenchError(f"alpha_T {alpha:.4f} from the stage run's node moves is out of [0, 1)")
        if last_pass:
            results.append((math.log(i_s), nvt, alpha, c_chain))
            continue

        chain = {
            "stages": stages, "c_stage": 2 * c_chain, "freq": plates["freq"], "vin": vin,
            "swing": plates["swing"], "conduction": plates["conduction"], "i_s": 2 * i_s,
            "slope_n": nvt / thermal, "temp_c": temp_c, "alpha_t": alpha, "alpha_b": 0.0,
            "i_cmp": 0.0, "i_clock": 0.0,
        }
        write_params(folder / "chain.params", chain, "chain for the second run's levels")
        vth = run_model(vvp, folder / "chain.params", "+mode=held", f"+vout={VHOLD}")["vth_eff_v"]

    log_i_s, nvt, alpha, c_chain = (float(np.mean(column)) for column in zip(*results))
    i_s = math.exp(log_i_s)

    # comparator from the held output
    comparator = run_deck(folder, "comparator", env, common, expect=["icmp_na"])

    # two interleaved chains of C/2 act as one chain of C
    params = {
        "stages": stages,
        "c_stage": 2 * c_chain,
        "freq": plates["freq"],
        "vin": vin,
        "swing": plates["swing"],
        "conduction": plates["conduction"],
        "i_s": 2 * i_s,
        "slope_n": nvt / thermal,
        "temp_c": temp_c,
        "alpha_t": alpha,
        "alpha_b": bottom_plate_capacitance(wiring) / (stages * 2 * c_chain),
        "i_cmp": comparator["icmp_na"] * 1e-9,
        "i_clock": i_clock,
    }
    return params


def write_params(path, params, note):
    lines = [f"# {note}"]
    for key, value in params.items():
        lines.append(f"{key} = {value}" if key == "stages" else f"{key} = {value:.6e}")
    path.write_text("\n".join(lines) + "\n")


def agreement_pct(model_ua, transistors_ua, label):
    """Distance of the model from the transistors, in % of the transistors' figure."""
    if not transistors_ua > 0:
        raise BenchError(f"the transistors give no output current in the {label} range")
    return 100 * abs(model_ua - transistors_ua) / transistors_ua


def range_setting(text):
    if text is None or text.strip() not in ("0", "1"):
        raise BenchError(f"SIGNOFF_HIGH_RANGE must be 0 or 1, got '{text}'")
    return int(text)


def start_run(env):
    """The held comparison reached from a discharged start, in the range that the run names."""
    high_range = range_setting(os.environ.get("SIGNOFF_HIGH_RANGE"))
    label = "hi" if high_range else "lo"
    top = pathlib.Path(env["SIGNOFF_DIR"])
    temp_c = float(env["SIGNOFF_TEMP"])
    structure = array_structure(array_lines(env["SIGNOFF_NETLIST"]))
    vvp = compile_model(top)

    folder = top / label
    params = characterise(folder, env, structure, vvp, high_range, temp_c)
    params_file = folder / "model.params"
    write_params(params_file, params, f"{label} range at {env.get('SIGNOFF_CORNER', '?')}, {env['SIGNOFF_VDD']} V in")
    model = run_model(vvp, params_file, "+mode=held", f"+vout={VHOLD}")
    start = run_deck(folder, "start", env, {"high_range": high_range, "vhold": VHOLD, "nramp": START_RAMP,
                                            "nfrom": START_FROM, "ncycle": START_CYCLES},
                     includes=[ROOT / "spice" / "harvest_pump.spice"], expect=["iout_ua", "iin_ua"])
    figures = {
        "iout_error_start_pct": agreement_pct(model["iout_ua"], start["iout_ua"], label),
        "iout_model_ua": model["iout_ua"],
        "iout_tran_start_ua": start["iout_ua"],
        "iin_tran_start_ua": start["iin_ua"],
    }
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")


def main():
    env = environment()
    if sys.argv[1:] == ["--start"]:
        start_run(env)
        return
    if sys.argv[1:]:
        raise BenchError("usage: model_bench.py [--start]")
    top = pathlib.Path(env["SIGNOFF_DIR"])
    vdd, temp_c, vref = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"]), float(env["SIGNOFF_VREF"])
    structure = array_structure(array_lines(env["SIGNOFF_NETLIST"]))
    vvp = compile_model(top)

    # Below the specified input range only the low range is run: the stretch
    # row is a low-range row, and the high-range clock is not specified there.
    ranges = {"hi": 1, "lo": 0} if vdd >= LOWEST_SPECIFIED_VIN - 1e-9 else {"lo": 0}
    if "hi" not in ranges:
        print(f"note: {vdd} V is below {LOWEST_SPECIFIED_VIN} V, so only the low range is run")

    figures = {}
    for label, high_range in ranges.items():
        folder = top / label
        params = characterise(folder, env, structure, vvp, high_range, temp_c)
        params_file = folder / "model.params"
        write_params(params_file, params, f"{label} range at {env.get('SIGNOFF_CORNER', '?')}, {vdd} V in")

        def compare(vout, tag):
            """The model and the whole IP's transistors with vout held at one level."""
            transistors = run_deck(folder, "held", env, {"high_range": high_range, "vhold": vout,
                                                         "ncycle": HELD_CYCLES, "nwindow": HELD_WINDOW},
                                   includes=[ROOT / "spice" / "harvest_pump.spice", PRESET],
                                   expect=["iout_ua", "iin_ua"], tag=tag)
            return run_model(vvp, params_file, "+mode=held", f"+vout={vout}"), transistors

        model, held = compare(VHOLD, "held")
        figures[f"iout_error_{label}_pct"] = agreement_pct(model["iout_ua"], held["iout_ua"], label)
        figures[f"iout_model_{label}_ua"] = model["iout_ua"]
        figures[f"iout_tran_{label}_ua"] = held["iout_ua"]
        figures[f"iin_model_{label}_ua"] = model["iin_ua"]
        figures[f"iin_tran_{label}_ua"] = held["iin_ua"]
        figures[f"vth_eff_{label}_v"] = model["vth_eff_v"]
        figures[f"v_max_{label}_v"] = model["v_max_v"]
        figures[f"r_pmp_{label}_kohm"] = model["r_pmp_kohm"]
        figures[f"freq_{label}_khz"] = params["freq"] * 1e-3
        figures[f"swing_{label}_v"] = params["swing"]
        figures[f"conduction_{label}"] = params["conduction"]
        figures[f"c_stage_{label}_pf"] = params["c_stage"] * 1e12
        figures[f"i_s_{label}_fa"] = params["i_s"] * 1e15
        figures[f"slope_n_{label}"] = params["slope_n"]
        figures[f"alpha_t_{label}"] = params["alpha_t"]
        figures[f"alpha_b_{label}"] = params["alpha_b"]
        figures[f"i_cmp_{label}_na"] = params["i_cmp"] * 1e9
        figures[f"i_clock_{label}_ua"] = params["i_clock"] * 1e6
        # Extra held levels for the plot of output current against vout; the
        # figures above are taken at VHOLD alone.
        sweep = [float(text) for text in os.environ.get("MODEL_SWEEP_V", "").split(",") if text.strip()]
        rows = [(VHOLD, model["iout_ua"], held["iout_ua"])]
        for vout in sweep:
            point, transistors = compare(vout, f"held_{vout:.3f}")
            rows.append((vout, point["iout_ua"], transistors["iout_ua"]))
        if sweep:
            lines = ["vout_v,iout_model_ua,iout_transistors_ua"]
            lines += [f"{vout:.4f},{model_ua:.6g},{tran_ua:.6g}" for vout, model_ua, tran_ua in sorted(rows)]
            (folder / "sweep.csv").write_text("\n".join(lines) + "\n")

        if label == "lo":
            regulated = run_model(vvp, params_file, "+mode=regulate", f"+iload={ILOAD_LO}", f"+vref={vref}",
                                  f"+cout={COUT}", f"+cycles={REGULATE_CYCLES}", f"+vstart={VHOLD}")
            figures["vout_lo_v"] = regulated["vout_min_v"]
            figures["vout_lo_max_v"] = regulated["vout_max_v"]

    for key, value in figures.items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, fit.FitError, OSError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
