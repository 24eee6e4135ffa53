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


def main():
    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    for folder, label in CASES:
        trace = regulation_figures.read_trace(RUNS / folder / "regulate.txt")
        parameters = regulation_figures.read_parameters(RUNS / folder / "regulate.par")
        axes.plot(trace["time"] * 1e6, trace["vout"], linewidth=0.8, label=label)
    start, period, cycles = parameters["start"], parameters["period"], parameters["cycles"]
    axes.axhline(1.2, color="black", linestyle="--", linewidth=0.8)
    axes.axvspan((start + period * cycles / 2) * 1e6, (start + period * cycles) * 1e6, color="0.92")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("vout (V)")
    axes.set_title("High range, 1.5 uA, 100 pF, extracted array")
    axes.legend(loc="lower left", fontsize=8)
    figure.tight_layout()
    figure.savefig(pathlib.Path(__file__).with_suffix(".png"))


if __name__ == "__main__":
    main()
