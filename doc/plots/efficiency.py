#!/usr/bin/env python3
# Draws doc/plots/efficiency.png from the load sweep of `make plots`.
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[2]
RUNS = ROOT / "build" / "plots" / "efficiency" / "spec" / "regulate"
FOLDER = re.compile(r"^tt_(?:cycles_100(?:\.0)?_)?high_range_1(?:\.0)?_iload_([0-9.]+)u_vdd_0\.55$")


def figure_of(log, name):
    for line in log.read_text().splitlines():
        key, equals, value = line.partition("=")
        if equals and key.strip() == name:
            return float(value)
    raise SystemExit(f"efficiency.py: no {name} in {log}")


def main(argv):
    loads = sorted(float(value.rstrip("u")) for value in argv[1].split(","))
    found = {}
    for folder in sorted(RUNS.glob("tt_*")) if RUNS.is_dir() else []:
        match = FOLDER.match(folder.name)
        if match:
            found[float(match.group(1))] = folder / "post.log"
    missing = [load for load in loads if load not in found]
    if missing:
        print(f"efficiency.py: no run under {RUNS} for {missing} uA", file=sys.stderr)
        return 1
    points = [(load, figure_of(found[load], "efficiency_pct")) for load in loads]
    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    axes.plot([load for load, _ in points], [value for _, value in points], marker="o")
    axes.axhline(15, color="black", linestyle="--", linewidth=0.8)
    axes.set_xlabel("load current (uA)")
    axes.set_ylabel("efficiency (%)")
    axes.set_title("High range, tt, 0.55 V, extracted array, bench bias included")
    figure.tight_layout()
    figure.savefig(pathlib.Path(__file__).with_suffix(".png"))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
