#!/usr/bin/env python3
# Draws doc/plots/iout.png from the model runs of `make plots` (model bench with extra held levels).
import csv
import pathlib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[2]
RUNS = ROOT / "build" / "plots" / "model"
CORNERS = [("tt", "C0"), ("ss_cold", "C1"), ("ff_hot", "C2")]
RANGES = [("hi", "High range (1 MHz)"), ("lo", "Low range (100 kHz)")]


def read(corner, label):
    path = RUNS / corner / "spec" / "model" / f"{corner}_vdd_0.55" / label / "sweep.csv"
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if len(rows) < 2:
        raise SystemExit(f"{path} holds fewer than two levels")
    return ([float(row["vout_v"]) for row in rows], [float(row["iout_model_ua"]) for row in rows],
            [float(row["iout_transistors_ua"]) for row in rows])


def main():
    figure, axes = plt.subplots(1, 2, figsize=(8.0, 3.2), dpi=100)
    for plot, (label, title) in zip(axes, RANGES):
        for corner, colour in CORNERS:
            vout, model, transistors = read(corner, label)
            plot.plot(vout, model, color=colour, linewidth=1.0, label=f"{corner} model")
            plot.plot(vout, transistors, color=colour, marker="o", markersize=3, linestyle="none",
                      label=f"{corner} transistors")
        plot.axvline(1.2, color="black", linestyle="--", linewidth=0.8)
        plot.set_xlabel("held vout (V)")
        plot.set_ylabel("output current (uA)")
        plot.set_title(f"{title}, 0.55 V in", fontsize=9)
    axes[0].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(pathlib.Path(__file__).with_suffix(".png"))


if __name__ == "__main__":
    main()
