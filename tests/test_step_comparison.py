import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import step_comparison  # noqa: E402
from step_comparison import ComparisonError  # noqa: E402

TODAY = {
    "tt": {"error_mv": 0.61522, "samples": 9, "error_sample1_mv": 0.50307, "error_sample2_mv": -0.61522},
    "ss_cold": {"error_mv": 0.93627, "samples": 9, "error_sample1_mv": 0.93627, "error_sample2_mv": 0.2},
}


def write_run(folder, bench, corners):
    for corner, figures in corners.items():
        path = Path(folder) / "spec" / bench / corner
        path.mkdir(parents=True)
        (path / "post.log").write_text("".join(f"{name} = {value:.6g}\n" for name, value in figures.items()))


def moved(corners, changes):
    """A copy of corners with (corner, figure) moved by the given amounts."""
    copy = {corner: dict(figures) for corner, figures in corners.items()}
    for (corner, figure), change in changes.items():
        copy[corner][figure] += change
    return copy


def rows(text):
    """The table's rows as lists of cells, header first."""
    found = []
    for line in text.splitlines():
        if line.startswith("   * - "):
            found.append([line[7:]])
        elif line.startswith("     - "):
            found[-1].append(line[7:])
    return found


class ComparisonTest(unittest.TestCase):
    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory()
        self.root = Path(self.scratch.name)

    def tearDown(self):
        self.scratch.cleanup()

    def run_table(self, compared):
        write_run(self.root / "today", "function", TODAY)
        runs = []
        for label, corners in compared:
            write_run(self.root / label, "function", corners)
            runs.append((label, step_comparison.read_run(self.root / label, "function")))
        return rows(step_comparison.table("function", step_comparison.read_run(self.root / "today", "function"), runs))

    def test_known_differences(self):
        floor = moved(TODAY, {("ss_cold", "error_sample1_mv"): 3e-3, ("tt", "error_sample2_mv"): -40e-3})
        cut = moved(TODAY, {("tt", "error_sample1_mv"): -12e-3, ("ss_cold", "error_mv"): 0.5e-3})
        table = self.run_table([("floor", floor), ("cut", cut)])
        self.assertEqual(table[0], ["function figure", "Today", "floor, largest difference", "cut, largest difference"])
        by_figure = {row[0]: row[1:] for row in table[1:]}
        self.assertEqual(list(by_figure), ["error_mv", "samples", "error_sample1_mv", "error_sample2_mv"])
        self.assertEqual(by_figure["error_sample1_mv"], ["0.50307 to 0.93627 mV", "3 uV (ss_cold)", "12 uV (tt)"])
        self.assertEqual(by_figure["error_sample2_mv"], ["-0.61522 to 0.2 mV", "40 uV (tt)", "0 uV"])
        self.assertEqual(by_figure["error_mv"][2], "0.5 uV (ss_cold)")
        self.assertEqual(by_figure["samples"], ["9 to 9", "same at every corner", "same at every corner"])

    def test_largest_in_either_order(self):
        first = moved(TODAY, {("tt", "error_mv"): 5e-3, ("ss_cold", "error_mv"): -7e-3})
        second = moved(TODAY, {("tt", "error_mv"): -7e-3, ("ss_cold", "error_mv"): 5e-3})
        table = self.run_table([("first", first), ("second", second)])
        self.assertEqual(table[1], ["error_mv", "0.61522 to 0.93627 mV", "7 uV (ss_cold)", "7 uV (tt)"])

    def test_nanoseconds_and_counts(self):
        today = {"tt": {"settling_ns": 99.634, "settling_worst_edge": 3}, "ff_hot": {"settling_ns": 140.28, "settling_worst_edge": 1}}
        cut = {"tt": {"settling_ns": 99.834, "settling_worst_edge": 4}, "ff_hot": {"settling_ns": 140.2, "settling_worst_edge": 1}}
        write_run(self.root / "today", "settle", today)
        write_run(self.root / "cut", "settle", cut)
        text = step_comparison.table(
            "settle",
            step_comparison.read_run(self.root / "today", "settle"),
            [("cut", step_comparison.read_run(self.root / "cut", "settle"))],
        )
        self.assertEqual(rows(text)[1:], [
            ["settling_ns", "99.634 to 140.28 ns", "0.2 ns (tt)"],
            ["settling_worst_edge", "1 to 3", "differs at 1 corner"],
        ])

    def test_missing_corner_fails(self):
        cut = {"tt": TODAY["tt"]}
        with self.assertRaises(ComparisonError):
            self.run_table([("cut", cut)])

    def test_missing_figure_fails(self):
        cut = moved(TODAY, {})
        del cut["ss_cold"]["error_sample2_mv"]
        with self.assertRaises(ComparisonError):
            self.run_table([("cut", cut)])

    def test_missing_log_fails(self):
        write_run(self.root / "cut", "function", TODAY)
        (self.root / "cut" / "spec" / "function" / "tt" / "post.log").unlink()
        with self.assertRaises(ComparisonError):
            step_comparison.read_run(self.root / "cut", "function")

    def test_empty_run_fails(self):
        (self.root / "cut" / "spec" / "function").mkdir(parents=True)
        with self.assertRaises(ComparisonError):
            step_comparison.read_run(self.root / "cut", "function")
        with self.assertRaises(ComparisonError):
            step_comparison.read_run(self.root / "cut", "settle")

    def test_garbled_log_fails(self):
        write_run(self.root / "cut", "function", TODAY)
        path = self.root / "cut" / "spec" / "function" / "tt" / "post.log"
        for text in ("error_mv = 0.6\nerror: no column v(sample)\n", "error_mv = nan\n", "error_mv = 0.6\nerror_mv = 0.7\n", "\n"):
            path.write_text(text)
            with self.assertRaises(ComparisonError):
                step_comparison.read_run(self.root / "cut", "function")

    def test_command_line(self):
        write_run(self.root / "today", "function", TODAY)
        write_run(self.root / "cut", "function", moved(TODAY, {("tt", "error_mv"): 2e-3}))
        script = str(ROOT / "scripts" / "step_comparison.py")
        result = subprocess.run(
            [sys.executable, script, "function", str(self.root / "today"), f"cut={self.root / 'cut'}"],
            capture_output=True,
            text=True,
        )
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("     - 2 uV (tt)", result.stdout)

        result = subprocess.run(
            [sys.executable, script, "function", str(self.root / "today"), str(self.root / "cut")],
            capture_output=True,
            text=True,
        )
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")


if __name__ == "__main__":
    unittest.main()
