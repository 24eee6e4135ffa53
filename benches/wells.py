#!/usr/bin/env python3
import math
import os
import pathlib
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "wells"
WELLS_FILE = ROOT / "build" / "layout" / "pump_wells.txt"
sys.path.insert(0, str(ROOT / "benches"))
import regulation_figures  # noqa: E402

DIODE = "sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor"
DIODE_CARD = f"parasitics/{DIODE}.model.spice"
SIDEWALL = "wells_pw2dn_sidewall"
# kit sidewall parameter -> its place in a card with no sidewall
SIDEWALL_AS_BOTTOM = {"cjsw": "cj", "mjsw": "mj", "php": "pb", "ctp": "cta", "tphp": "tpb", "jsw": "js"}
CORNER_PARAMETERS = ("sky130_fd_pr__model__parasitic__diode_pw2dn__ajunction_mult",
                     "sky130_fd_pr__model__parasitic__diode_pw2dn__pjunction_mult")
JUNCTION_FF_PER_UM2, JUNCTION_FF_PER_UM = 0.3824, 0.3743  # kit card at tt, zero bias
ARRAY, INSTANCE = "pump_array", "xdut.xpump"
WELL = re.compile(r"(?:^|[./:])w([ab])\[(\d+)\]$")
SPICE_INIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
              "set ngbehavior=hsa"]
RISE_LEVEL = 1.1
LEAST_RESTARTS = 2


class BenchError(RuntimeError):
    pass


# RUNS
# Each run keeps its own supply, range and load, whatever the corner's supply.
# tt bears on nothing here that ss_cold and ff_hot do not bound, so it runs
# nothing but the netlist and junction checks.
# The unloaded run restarts about every 260 us at ff_hot, first at about
# 229 us, and its peak follows each restart by about 14 us. The trace starts
# after the first pause has begun, so 780 cycles hold two whole pauses and the
# peaks after them. The pump is stopped for most of it, so its step is a hundredth of the
# period: against a five-hundredth this moved the peak by 0.01 mV and the
# forward bias up by 5 mV, in a fifth of the time.
RUNS = {
    "startup": {"deck": "startup", "corners": ("ss_cold", "ff_hot"),
                "params": {"supply": 0.55, "tstop": 150e-6}},
    "overshoot": {"deck": "regulate", "corners": ("ff_hot",),
                  "params": {"supply": 0.65, "range_from": 1, "range_to": 1, "iload_from": 0,
                             "iload_to": 0, "hold_cycles": 20, "switch_cycles": 0, "cycles": 780,
                             "steps_per_period": 100}},
    "range": {"deck": "regulate", "corners": ("ss_cold", "ff_hot"),
              "params": {"supply": 0.55, "range_from": 0, "range_to": 1, "iload_from": 0.15e-6,
                         "iload_to": 1.5e-6, "hold_cycles": 6, "switch_cycles": 4, "cycles": 30,
                         "steps_per_period": 500}},
}


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_PROCESS",
             "SIGNOFF_VREF"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not set: " + ", ".join(missing))
    return {name: os.environ[name] for name in names}


# WELL GEOMETRY
def read_wells(path):
    """Area (um2) and perimeter (um) of one p-well, as the layout script wrote them."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"{path} not found (make layout writes it)")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        name, _, value = line.partition("=")
        try:
            values[name.strip()] = float(value)
        except ValueError:
            raise BenchError(f"{path}:{number}: unreadable line {line.strip()!r}") from None
        if not math.isfinite(values[name.strip()]):
            raise BenchError(f"{path}:{number}: unreadable line {line.strip()!r}")
    try:
        area, perimeter = values["well_area_um2"], values["well_perimeter_um"]
    except KeyError as missing:
        raise BenchError(f"{path}: no {missing.args[0]}") from None
    if area <= 0 or perimeter <= 0 or perimeter ** 2 < 16 * area:
        raise BenchError(f"{path}: area {area} um2 and perimeter {perimeter} um are no rectangle")
    return area, perimeter


# NETLIST
def spice_value(text):
    match = re.fullmatch(r"([0-9.]+(?:[eE][+-]?\d+)?)(meg|[afpnumk]?)", text.strip().lower())
    if not match:
        raise BenchError(f"unreadable value {text}")
    scale = {"": 1, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
             "meg": 1e6}[match.group(2)]
    return float(match.group(1)) * scale


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def array_span(lines):
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == ARRAY:
            start = index
        elif start is not None and words and words[0].lower() == ".ends":
            return start, index
    raise BenchError(f"no subcircuit {ARRAY} in the netlist")


def well_label(net):
    match = WELL.search(net)
    return f"w{match.group(1)}_{int(match.group(2))}" if match else None


def junctions(lines):
    """The deep n-well net and, for each p-well, the index of its one capacitor to it.

    The deep n-well is the net that holds every well's largest capacitance to
    a net that is no well; every well must agree on it."""
    start, end = array_span(lines)
    capacitors = []
    for index in range(start + 1, end):
        words = lines[index].split()
        if len(words) >= 4 and words[0][0] in "cC":
            capacitors.append((index, words[1], words[2], spice_value(words[3])))

    totals = {}
    for index, first, second, value in capacitors:
        for well, other in ((first, second), (second, first)):
            if well_label(well) and not well_label(other):
                totals.setdefault(well, {}).setdefault(other, 0.0)
                totals[well][other] += value
    if not totals:
        raise BenchError(f"no capacitor from a p-well (w[ab][n]) in {ARRAY}")
    chains = {}
    for well in totals:
        chains.setdefault(well_label(well)[1], []).append(well)
    if sorted(chains) != ["a", "b"] or len(chains["a"]) != len(chains["b"]):
        raise BenchError(f"p-wells of chains A and B do not pair: {sorted(totals)}")

    choices = {well: max(nets, key=nets.get) for well, nets in totals.items()}
    deep = set(choices.values())
    if len(deep) != 1:
        raise BenchError(f"the p-wells disagree on their deep n-well: {sorted(deep)}")
    deep = deep.pop()

    found = {}
    for index, first, second, value in capacitors:
        pair = {first, second}
        if deep in pair and len(pair) == 2:
            well = (pair - {deep}).pop()
            if well in totals:
                if well in found:
                    raise BenchError(f"{well} has two capacitors to {deep}")
                found[well] = (index, value)
    return deep, found


def with_diodes(text, area, perimeter):
    """The netlist with each p-well's capacitor to the deep n-well replaced by the kit diode."""
    lines = logical_lines(text)
    deep, found = junctions(lines)
    zero_bias = 1e-15 * (JUNCTION_FF_PER_UM2 * area + JUNCTION_FF_PER_UM * perimeter)
    diodes = {}
    for well, (index, value) in sorted(found.items()):
        if not 0.5 * zero_bias <= value <= 1.1 * zero_bias:
            raise BenchError(f"{lines[index]!r} is no junction of a {area:g} um2 well "
                             f"({zero_bias * 1e15:.1f} fF at zero bias)")
        label = well_label(well)
        lines[index] = (f"d{label} {well} {deep} {DIODE} area={area:.6g} pj=0\n"
                        f"ds{label} {well} {deep} {SIDEWALL} area={perimeter:.6g}")
        diodes[label] = (f"d{label}", f"ds{label}")
    return "\n".join(lines) + "\n", deep, diodes


# KIT DIODE
# ngspice 45 aborts a transient ("timestep too small") once a junction on this
# card passes half of its sidewall potential in forward bias, while the bottom
# wall passes. The sidewall is therefore moved onto a card of its own, in the
# bottom wall's place, with eg and xti times n because ngspice's temperature
# law for a sidewall's saturation current takes an emission coefficient of 1.
# The junction run checks the pair against the kit card at every corner.
def card_parameters(text):
    """Parameters of a one-model card, in order, as written."""
    body = re.sub(r";[^\n]*", "", text)
    body = "\n".join(line for line in body.splitlines() if not line.lstrip().startswith("*"))
    match = re.search(r"^\.model\s+\S+\s+d\b(.*)", body, re.S | re.M | re.I)
    if not match:
        raise BenchError("the kit card holds no diode .model")
    words = match.group(1).replace("\n+", " ")
    pairs = re.findall(r"(\w+)\s*=\s*('[^']*'|\{[^}]*\}|[^\s']+)", words)
    if not pairs:
        raise BenchError("the kit card holds no parameters")
    return dict(pairs)


def sidewall_card(parameters):
    missing = [name for name in list(SIDEWALL_AS_BOTTOM) + ["n", "eg", "xti"] if name not in parameters]
    if missing:
        raise BenchError(f"the kit card gives no {', '.join(missing)}")
    card = {}
    for name, value in parameters.items():
        if name in SIDEWALL_AS_BOTTOM.values():
            continue
        card[SIDEWALL_AS_BOTTOM.get(name, name)] = value
    for name in SIDEWALL_AS_BOTTOM:
        card[name] = "0" if name in ("cjsw", "jsw") else parameters[name]
    card["eg"] = f"{{{parameters['eg']}*{parameters['n']}}}"
    card["xti"] = f"{{{parameters['xti']}*{parameters['n']}}}"
    return f".model {SIDEWALL} d " + " ".join(f"{name}={value}" for name, value in card.items())


def header_includes(header):
    return [match.group(1).strip("'\"") for match in
            re.finditer(r"^\s*\.include\s+(\S+)", pathlib.Path(header).read_text(), re.M | re.I)]


def diode_lines(header, process):
    """Lines that give the deck the kit's diode card with its corner parameters.

    The card lives in the ngspice library's parasitics folder, and its two
    corner factors in that library's corners/<process>/nonfet.spice. A header
    built on the combined library has neither, so both come from the ngspice
    library of the same kit, for the corner's own process."""
    includes = header_includes(header)
    roots = set()
    for path in includes:
        parts = pathlib.Path(path).parts
        if "libs.tech" in parts:
            roots.add(pathlib.Path(*parts[:parts.index("libs.tech") + 1]))
    if len(roots) != 1:
        raise BenchError(f"the header names no single kit libs.tech folder: {sorted(map(str, roots))}")
    ngspice = roots.pop() / "ngspice"
    card = ngspice / DIODE_CARD
    if not card.is_file():
        raise BenchError(f"no {card}")
    combined = [path for path in includes if "/combined/" in path]
    corners = [path for path in includes if re.search(r"/corners/(\w+)\.spice$", path)]
    if not corners or any(not path.endswith(f"/corners/{process}.spice") for path in corners):
        raise BenchError(f"the header's corner files {corners} are not those of process {process}")
    lines = []
    if combined:
        nonfet = ngspice / "corners" / process / "nonfet.spice"
        text = nonfet.read_text() if nonfet.is_file() else ""
        for name in CORNER_PARAMETERS:
            match = re.search(rf"^\+?\s*{name}\s*=\s*([0-9.eE+-]+)", text, re.M)
            if not match:
                raise BenchError(f"no {name} in {nonfet}")
            lines.append(f".param {name}={float(match.group(1)):.6g}")
    lines.append(f".include {card}")
    lines.append(sidewall_card(card_parameters(card.read_text())))
    return lines


# NGSPICE
def probes(diodes):
    """Vectors to save, and per well its voltage (anode minus cathode) and
    conduction current (total less capacitive, both diodes) under the names written."""
    saved, lets = [], []
    for label, devices in sorted(diodes.items()):
        paths = [f"@d.{INSTANCE}.{device}" for device in devices]
        saved += [f"{paths[0]}[vd]"] + [f"{path}[{part}]" for path in paths for part in ("id", "capcur")]
        lets.append(f"let {label}_v = {paths[0]}[vd]")
        lets.append(f"let {label}_i = " + " + ".join(f"{path}[id] - {path}[capcur]" for path in paths))
    return saved, lets


def build_deck(folder, deck_name, params, env, includes, diode_setup, saved=(), lets=(), written=()):
    body = (DECKS / f"{deck_name}.spice").read_text().splitlines()
    lines = [body[0], f".include {env['SIGNOFF_HEADER']}"] + diode_setup
    lines += [f".include {path}" for path in includes]
    lines += [f".param {key}={value:.6g}" for key, value in params.items()]
    if saved:
        lines.append(".save " + " ".join(saved))
    marker = "* WAVEFORMS"
    if written and marker not in body:
        raise BenchError(f"{deck_name}.spice has no '{marker}' line")
    write = list(lets) + ["set wr_singlescale", "set wr_vecnames", "wrdata wells.txt " + " ".join(written)]
    for line in body[1:]:
        lines += write if line.strip() == marker else [line]
    deck = folder / f"{deck_name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def simulate(folder, deck):
    (folder / ".spiceinit").write_text("\n".join(SPICE_INIT) + "\n")
    log = folder / f"{deck.stem}.log"
    environ = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    begun = time.monotonic()
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environ,
                                stdout=handle, stderr=subprocess.STDOUT)
    wall = time.monotonic() - begun
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice stopped on {deck} with code {result.returncode} (see {log})")
    for bad in ("simulation(s) aborted", "doAnalyses:", "Error:", "error on line"):
        if bad in text:
            raise BenchError(f"ngspice reported '{bad}' on {deck} (see {log})")
    return wall, text


# WAVEFORMS
def read_table(path, names):
    """Single-scale wrdata columns as a dict; names[0] is time."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"waveform {path} not found")
    with open(path) as handle:
        header = handle.readline().split()
        if header != names:
            raise BenchError(f"{path}: columns {header[:4]}... are not the vectors saved")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise BenchError(f"{path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise BenchError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise BenchError(f"{path}: time runs backwards")
    return {name: data[:, index] for index, name in enumerate(names)}


def read_parameters(path, needed):
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"deck parameters {path} not found")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        name, equals, value = line.partition("=")
        try:
            values[name.strip()] = float(value)
        except ValueError:
            raise BenchError(f"{path}:{number}: unreadable line {line.strip()!r}") from None
    missing = [name for name in needed if name not in values]
    if missing:
        raise BenchError(f"{path}: no {', '.join(missing)}")
    return values


# FIGURES
def well_figures(time_s, wells):
    """Largest forward bias (V) and forward conduction current (uA) over every
    well, with the well and instant of each. wells maps a label to its voltage
    (anode minus cathode) and its conduction current (A), sample by sample."""
    if not wells:
        raise BenchError("no well junction to judge")
    worst_v = worst_i = None
    for label, (voltage, current) in sorted(wells.items()):
        voltage, current = np.asarray(voltage, float), np.asarray(current, float)
        if len(time_s) == 0 or len(voltage) != len(time_s) or len(current) != len(time_s):
            raise BenchError(f"{label}: {len(voltage)} and {len(current)} samples against {len(time_s)} times")
        if not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(current))):
            raise BenchError(f"{label}: a sample is not finite")
        k = int(np.argmax(voltage))
        if worst_v is None or voltage[k] > worst_v[0]:
            worst_v = (float(voltage[k]), label, float(time_s[k]))
        k = int(np.argmax(current))
        if worst_i is None or current[k] > worst_i[0]:
            worst_i = (float(current[k]), label, float(time_s[k]))
    return {"forward_v": worst_v[0], "forward_well": worst_v[1], "forward_time": worst_v[2],
            "current_ua": 1e6 * worst_i[0], "current_well": worst_i[1], "current_time": worst_i[2]}


def rise_time(time_s, vout, level=RISE_LEVEL):
    """First crossing of level, as the start-up bench reads it; the run's length if never."""
    above = np.nonzero(vout >= level)[0]
    if above.size == 0:
        return float(time_s[-1])
    k = int(above[0])
    if k == 0:
        raise BenchError(f"the output starts at {vout[0]:.3f} V, above {level} V")
    return float(time_s[k - 1] + (level - vout[k - 1]) * (time_s[k] - time_s[k - 1]) / (vout[k] - vout[k - 1]))


def worst(results, key):
    """The largest figure over runs, with the run that gave it."""
    if not results:
        raise BenchError("no run to take a worst figure from")
    name = max(results, key=lambda run: results[run][key])
    return results[name][key], name


def output_figures(name, table, par, vref):
    time_s, vout = table["time"], table["v(vout)"]
    if name == "startup":
        return {"rise_us": 1e6 * rise_time(time_s, vout)}
    if name == "overshoot":
        trace = {"time": time_s, "vout": vout, "vin": table["v(vin)"], "phi1": table["v(xdut.phi1)"],
                 "phi2": table["v(xdut.phi2)"]}
        loop = regulation_figures.loop_figures(trace, par["period"], int(par["cycles"]), int(par["cycles"]),
                                               vref, start=par["start"])
        if loop["restarts"] < LEAST_RESTARTS:
            raise BenchError(f"the overshoot run held {loop['restarts']:.0f} restarts, "
                             f"fewer than {LEAST_RESTARTS}: lengthen it")
        return {"peak_v": loop["vout_peak_v"], "restarts": loop["restarts"]}
    after = time_s >= par["switch"]
    if not after.any():
        raise BenchError("no samples after the range change")
    return {"vout_min_v": float(vout[after].min()), "vout_end_v": float(vout[-1])}


def one_run(top, name, run, env, netlist, diode_setup, diodes):
    folder = top / name
    folder.mkdir(parents=True, exist_ok=True)
    saved, lets = probes(diodes)
    outputs = ["v(vout)", "v(vin)", "v(xdut.phi1)", "v(xdut.phi2)"]
    wells = [f"{label}_{part}" for label in sorted(diodes) for part in ("v", "i")]
    includes = [netlist, ROOT / "spice" / "harvest_pump.spice"]
    deck = build_deck(folder, run["deck"], run["params"], env, includes, diode_setup,
                      saved=outputs + saved, lets=lets, written=outputs + wells)
    wall, _ = simulate(folder, deck)
    table = read_table(folder / "wells.txt", ["time"] + outputs + wells)
    par = read_parameters(folder / "wells.par", ["start", "stop"])
    if table["time"][-1] < par["stop"] * (1 - 1e-9):
        raise BenchError(f"{name}: the waveform ends at {table['time'][-1]:.4g} s, before {par['stop']:.4g} s")
    result = well_figures(table["time"], {label: (table[f"{label}_v"], table[f"{label}_i"])
                                          for label in sorted(diodes)})
    result.update(output_figures(name, table, par, float(env["SIGNOFF_VREF"])))
    result["wall_s"] = wall
    return result


def pair_gap(text):
    """Worst relative gap between the kit card and the diode pair in the
    junction run's log, in capacitance at every bias and in forward current
    above a nA, where the second diode's own gmin no longer shows."""
    gaps = []
    for kind, bias, kit, pair in re.findall(r"^(capacitance|current) (\S+) (\S+) (\S+)\s*$", text, re.M):
        kit, pair = float(kit), float(pair)
        if kind == "capacitance" or kit > 1e-9:
            gaps.append(abs(pair - kit) / abs(kit))
    if len(gaps) < 10 or not all(math.isfinite(gap) for gap in gaps):
        raise BenchError(f"the junction run gave {len(gaps)} usable figures")
    return max(gaps)


def junction_check(top, env, diode_setup, area, perimeter, tolerance=1e-3):
    folder = top / "junction"
    folder.mkdir(parents=True, exist_ok=True)
    deck = build_deck(folder, "junction", {"area": area, "perimeter": perimeter}, env, [], diode_setup)
    _, text = simulate(folder, deck)
    gap = pair_gap(text)
    if not gap <= tolerance:
        raise BenchError(f"the diode pair is {100 * gap:.3g} % off the kit card (see {folder})")
    return gap


def main():
    env = environment()
    top = pathlib.Path(env["SIGNOFF_DIR"])
    corner, process = env["SIGNOFF_CORNER"], env["SIGNOFF_PROCESS"]

    area, perimeter = read_wells(WELLS_FILE)
    text, deep, diodes = with_diodes(pathlib.Path(env["SIGNOFF_NETLIST"]).read_text(), area, perimeter)
    netlist = top / "cells_wells.spice"
    netlist.write_text(text)
    diode_setup = diode_lines(env["SIGNOFF_HEADER"], process)
    gap = junction_check(top, env, diode_setup, area, perimeter)
    print(f"note: the bottom and sidewall pair is within {100 * gap:.2g} % of the kit card")
    print(f"note: {len(diodes)} well capacitors to {deep} replaced by {DIODE}, "
          f"{area:g} um2 and {perimeter:g} um each")
    print(f"wells_replaced = {len(diodes)}")

    runs = {name: run for name, run in RUNS.items() if corner in run["corners"]}
    if not runs:
        print(f"note: no well run at {corner}; start-up, overshoot and range change run at "
              "ss_cold and ff_hot")
        return
    jobs = int(os.environ.get("WELLS_JOBS", len(runs)))
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {name: pool.submit(one_run, top, name, run, env, netlist, diode_setup, diodes)
                   for name, run in runs.items()}
        results = {name: future.result() for name, future in futures.items()}

    for name, result in results.items():
        print(f"note: {name} ran {result['wall_s']:.0f} s; most forward {result['forward_well']} at "
              f"{1e6 * result['forward_time']:.2f} us, most current {result['current_well']} at "
              f"{1e6 * result['current_time']:.2f} us")
        print(f"{name}_well_forward_v = {result['forward_v']:.6g}")
        print(f"{name}_well_current_ua = {result['current_ua']:.6g}")
        for key, value in result.items():
            if key not in ("forward_v", "current_ua", "wall_s") and not key.startswith(("forward_", "current_")):
                print(f"{name}_{key} = {value:.6g}")
    forward, forward_run = worst(results, "forward_v")
    current, current_run = worst(results, "current_ua")
    print(f"note: worst forward bias in the {forward_run} run, worst current in the {current_run} run")
    print(f"well_forward_v = {forward:.6g}")
    print(f"well_current_ua = {current:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, regulation_figures.FigureError, OSError, ValueError) as error:
        print(f"wells bench failed: {error}", file=sys.stderr)
        sys.exit(1)
