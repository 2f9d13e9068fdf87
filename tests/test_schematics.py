import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELLS = ["bias", "mirror", "pnp_pair", "preamp_core", "preamp_drivers", "oneshot", "filter"]


@pytest.mark.parametrize("cell", CELLS)
def test_schematic_matches_its_script(cell, tmp_path):
    script = ROOT / "tools" / "schematics" / (cell + ".py")
    subprocess.run([sys.executable, str(script), str(tmp_path)], check=True)
    written = (tmp_path / (cell + ".sch")).read_text()
    committed = (ROOT / "cells" / (cell + ".sch")).read_text()
    assert written == committed, "cells/%s.sch differs from tools/schematics/%s.py" % (cell, cell)
