import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]


def test_clock_schematics_match_their_generator(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "cells" / "drawing" / "clock_cells.py"), str(tmp_path)], check=True)
    for name in ("ring_osc.sch", "nonoverlap.sch"):
        assert (tmp_path / name).read_text() == (ROOT / "cells" / name).read_text(), name
