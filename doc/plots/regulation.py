#!/usr/bin/env python3
# Draws doc/plots/regulation.png from the regulate runs of `signoff run signoff/pump.toml`.
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

import regulation_figures  # noqa: E402

RUNS = ROOT / "build" / "signoff" / "pump" / "spec" / "regulate"
CASES = [
    ("tt_high_range_1_iload_1.5u_vdd_0.55", "tt, 0.55 V"),
    ("ff_hot_high_range_1_iload_1.5u_vdd_0.55", "ff_hot, 0.55 V"),
    ("ss_cold_high_range_1_iload_1.5u_vdd_0.55", "ss_cold, 0.55 V"),
]
WINDOW = 50
ZOOM = 150e-9  # each side of the worst dip's edge


def main():
    figure, (whole, zoom) = plt.subplots(1, 2, figsize=(9.6, 3.4), dpi=100,
                                         gridspec_kw={"width_ratios": [2, 1]})
    for folder, label in CASES:
        trace = regulation_figures.read_trace(RUNS / folder / "regulate.txt")
        parameters = regulation_figures.read_parameters(RUNS / folder / "regulate.par")
        start, period, cycles = parameters["start"], parameters["period"], parameters["cycles"]
        stop = start + period * cycles
        line, = whole.plot(trace["time"] * 1e6, trace["vout"], linewidth=0.8, label=label)

        # worst dead-time dip, aligned on the start of its falling edge
        depth, edge, _ = max(regulation_figures.dips(trace, period, stop - WINDOW * period, stop))
        near = (trace["time"] > edge - ZOOM) & (trace["time"] < edge + ZOOM)
        level = regulation_figures._at(trace, "vout", edge)
        zoom.plot((trace["time"][near] - edge) * 1e9, 1e3 * (trace["vout"][near] - level),
                  color=line.get_color(), linewidth=0.8, label=f"{label}: {1e3 * depth:.1f} mV")
    whole.axhline(1.2, color="black", linestyle="--", linewidth=0.8)
    whole.axvspan((stop - WINDOW * period) * 1e6, stop * 1e6, color="0.92")
    whole.set_xlabel("time (us)")
    whole.set_ylabel("vout (V)")
    whole.set_title("High range, 1.5 uA, 100 pF, extracted array", fontsize=10)
    whole.legend(loc="lower left", fontsize=8)
    zoom.axvline(0, color="0.6", linewidth=0.6)
    zoom.set_xlabel("time from the falling edge (ns)")
    zoom.set_ylabel("vout change (mV)")
    zoom.set_title("Worst dead-time dip", fontsize=10)
    zoom.legend(loc="upper left", fontsize=7)
    figure.tight_layout()
    figure.savefig(pathlib.Path(__file__).with_suffix(".png"))


if __name__ == "__main__":
    main()
