import json
import os
import subprocess
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# klayout.db lives in the EDA Python, as for make layout, so the drawing runs there.
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")

DRAW = """
import json, sys
sys.path.insert(0, "layout")
import klayout.db as db
from primitives import LAYER, tap_column
layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("column")
tap_column(cell, sys.argv[1], 10.0, [1.49, 3.0, 24.79])
def extent(name):
    box = cell.dbbox_per_layer(layout.layer(*LAYER[name]))
    return None if box.empty() else [box.left, box.bottom, box.right, box.top]
print(json.dumps({name: extent(name) for name in ("tap", "psdm", "nsdm")}))
"""


def draw_column(kind):
    result = subprocess.run([PYTHON_EXE, "-c", DRAW, kind], cwd=ROOT, capture_output=True, text=True, timeout=60,
                            check=False)
    if result.returncode != 0:
        raise RuntimeError(f"drawing a tap column failed: {result.stderr}")
    return json.loads(result.stdout)


class TapColumn(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        # kind "n" is a p-tap column in an NMOS row, kind "p" an n-tap column in a PMOS row
        cls.shapes = {kind: draw_column(kind) for kind in ("n", "p")}

    def assert_encloses(self, implant, tap):
        # a tap 0.41 um wide centred on x = 10 from y = 1.49 to 24.79, and its implant 0.125 um past each side
        self.assertEqual([round(value, 3) for value in tap], [9.795, 1.49, 10.205, 24.79])
        self.assertEqual([round(value, 3) for value in implant], [9.67, 1.365, 10.33, 24.915])

    def test_p_tap_is_enclosed_by_psdm_at_both_ends(self):
        self.assert_encloses(self.shapes["n"]["psdm"], self.shapes["n"]["tap"])

    def test_n_tap_is_enclosed_by_nsdm_at_both_ends(self):
        self.assert_encloses(self.shapes["p"]["nsdm"], self.shapes["p"]["tap"])

    def test_column_draws_its_own_implant_only(self):
        self.assertIsNone(self.shapes["n"]["nsdm"])
        self.assertIsNone(self.shapes["p"]["psdm"])

if __name__ == "__main__":
    unittest.main()
