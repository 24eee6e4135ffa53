#!/usr/bin/env python3
# Draws doc/plots/startup.png from the start-up runs of `signoff run signoff/pump.toml`.
import pathlib
import sys

import matplotlib
import numpy

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[2]
RUNS = ROOT / "build" / "signoff" / "pump" / "spec" / "startup"
CASES = [("tt_vdd_0.55", "tt"), ("ss_cold_vdd_0.55", "ss_cold"), ("ff_hot_vdd_0.55", "ff_hot")]


def main():
    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    for folder, label in CASES:
        path = RUNS / folder / "startup.txt"
        if not path.is_file():
            sys.exit(f"startup.py: {path} not found; run make check")
        time, vout = numpy.loadtxt(path, skiprows=1, unpack=True)
        axes.plot(time * 1e6, vout, linewidth=0.8, label=label)
    axes.axhline(1.1, color="black", linestyle="--", linewidth=0.8)
    axes.axvline(100, color="black", linestyle=":", linewidth=0.8)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("vout (V)")
    axes.set_title("Start-up, high range, 0.55 V, 1.5 uA, 100 pF, from 0 V")
    axes.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    figure.savefig(pathlib.Path(__file__).with_suffix(".png"))


if __name__ == "__main__":
    main()
