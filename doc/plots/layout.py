#!/usr/bin/env python3
# Draws doc/plots/pump_array.png from the GDS that `make layout` builds; run with $PYTHON_EXE.
import os
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parents[2]
GDS = ROOT / "build" / "layout" / "pump_array.gds"
PNG = ROOT / "doc" / "plots" / "pump_array.png"
LAYERS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
WIDTH, HEIGHT = 1200, 480


def main():
    if not GDS.exists():
        print(f"layout.py: {GDS} is missing; run make layout", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(GDS), True)
    view.max_hier()
    view.load_layer_props(str(LAYERS))
    view.zoom_box(view.active_cellview().cell.dbbox().enlarged(db.DVector(10, 10)))
    view.save_image(str(PNG), WIDTH, HEIGHT)
    return 0


if __name__ == "__main__":
    sys.exit(main())
