import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "distortion_table.py"
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import distortion_table  # noqa: E402
from test_measure_spectrum import record, write_distortion  # noqa: E402
from waveform import MeasureError  # noqa: E402

CORNERS = ["tt", "ss_cold", "tt_low"]


class TableTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="distortion_table_")
        self.addCleanup(shutil.rmtree, self.folder)

    def write(self, levels, suffix=""):
        for corner, level in levels.items():
            folder = Path(self.folder, corner + suffix)
            folder.mkdir(exist_ok=True)
            write_distortion(folder, {"500k": record("500k", harmonics={3: level})})

    def test_every_corner_of_the_configuration(self):
        names = distortion_table.corners()
        self.assertEqual(len(names), 19)
        self.assertEqual(names[:5], ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"])
        self.assertIn("ff_1v62_hot_low", names)

    def test_figures_and_worst_in_either_order(self):
        for levels, worst in (({"tt": -80, "ss_cold": -70, "tt_low": -60}, "tt_low"),
                              ({"tt": -60, "ss_cold": -70, "tt_low": -80}, "tt")):
            self.write(levels)
            figures = distortion_table.measure(self.folder, CORNERS)
            for corner, level in levels.items():
                self.assertAlmostEqual(figures[corner]["hd3_500k_db"], level, delta=0.1)
            self.assertEqual(distortion_table.worst(figures, "thd_500k_db"), worst)

            # THD and HD3 at 500 kHz are the sixth and eighth columns
            lines = distortion_table.table(figures, "a test").splitlines()
            cells = next(line.split() for line in lines if line.startswith(worst))
            self.assertEqual((cells[5], cells[7]), ("-60.0", "-60.0"))

    def test_modes_are_read_apart(self):
        self.write({"tt": -80, "ss_cold": -80, "tt_low": -80})
        self.write({"tt": -65, "ss_cold": -75, "tt_low": -70}, suffix="_lp_1")
        figures = distortion_table.measure(self.folder, CORNERS, low_power=True)
        self.assertAlmostEqual(figures["tt"]["hd3_500k_db"], -65, delta=0.1)
        self.assertEqual(distortion_table.worst(figures, "thd_500k_db"), "tt")
        full = distortion_table.measure(self.folder, CORNERS)
        self.assertAlmostEqual(full["tt"]["hd3_500k_db"], -80, delta=0.1)

        shutil.rmtree(Path(self.folder, "tt_low_lp_1"))
        with self.assertRaises(MeasureError):
            distortion_table.measure(self.folder, CORNERS, low_power=True)

    def test_missing_corner_fails(self):
        self.write({"tt": -80, "ss_cold": -70})
        with self.assertRaises(MeasureError) as caught:
            distortion_table.measure(self.folder, CORNERS)
        self.assertIn("tt_low: no such corner folder", str(caught.exception))

        result = subprocess.run([sys.executable, str(SCRIPT), self.folder], capture_output=True, text=True, timeout=120)
        self.assertEqual(result.returncode, 1)
        self.assertIn("no such corner folder", result.stderr)
        self.assertEqual(result.stdout, "")


if __name__ == "__main__":
    unittest.main()
