import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = ROOT / "scripts" / "datasheet_plots.py"
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import datasheet_plots as plots  # noqa: E402
from test_measure_frequency import three_pole_loop, write_ac, write_loop  # noqa: E402
from test_measure_time import CLIPPED, OVERLOAD_STARTS, REFERENCE, first_order_recovery  # noqa: E402
from test_measure_time import function_waveforms, overload_waveforms, settle_waveforms  # noqa: E402
from test_measure_spectrum import record, write_distortion  # noqa: E402
from test_measure_time import write_table as write_time_table  # noqa: E402
from waveform import MeasureError  # noqa: E402

LN_1000 = math.log(1000)  # 0.5 V step into the 0.5 mV band

# SYNTHETIC RUN
NATURAL = {"tt": 10e6, "ss_cold": 9e6, "ss_hot": 6e6, "ff_cold": 15e6, "ff_hot": 12e6}  # Hz, Q of 0.707
LOOP_GAIN = {"tt": 500, "ss_cold": 600, "ss_hot": 200, "ff_cold": 450, "ff_hot": 300}
TAU = {"tt": 12e-9, "ss_cold": 14e-9, "ss_hot": 20e-9, "ff_cold": 8e-9, "ff_hot": 10e-9}
SLOW_EDGE = 3  # of four, 1.5 times the corner's time constant
EDGE_MIDDLES = [1.0005e-6, 3.5005e-6, 6.0005e-6, 8.5005e-6]
SAMPLE_ERRORS = [1.5e-3, -3.0e-3, 0.5e-3, 7.25e-3, -2.0e-3, 0.0, 4.0e-3, -6.5e-3, 1.0e-3]
RECOVERY_TAU = {"tt": 40e-9, "ss_cold": 60e-9, "ss_hot": 50e-9, "ff_cold": 30e-9, "ff_hot": 35e-9}
SLOW_CLIP = "low"  # 1.5 times the corner's time constant, on the second return


def write_settle(folder, tau):
    taus = [tau * (1.5 if number == SLOW_EDGE else 1.0) for number in range(1, 5)]
    write_time_table(folder, "settle", settle_waveforms(taus, step=1e-9))


def write_overload(folder, tau, slow=SLOW_CLIP):
    taus = {clip: tau * (1.5 if clip == slow else 1.0) for clip in ("high", "low")}
    write_time_table(folder, "overload", overload_waveforms(taus))


def write_run(spec):
    for corner in plots.CORNERS:
        folders = {bench: Path(spec, bench, corner) for bench in plots.BENCHES}
        for folder in folders.values():
            folder.mkdir(parents=True)
        write_ac(folders["ac"], plots.LEVEL, NATURAL[corner], 1 / math.sqrt(2))
        write_loop(folders["loop"], plots.LEVEL, three_pole_loop(LOOP_GAIN[corner]))
        write_settle(folders["settle"], TAU[corner])
        write_overload(folders["overload"], RECOVERY_TAU[corner])
    write_time_table(Path(spec, "function", plots.FUNCTION_CORNER), "function", function_waveforms(SAMPLE_ERRORS))


class Run(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.original = tempfile.mkdtemp(prefix="datasheet_plots_")
        write_run(cls.original)

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.original)

    def setUp(self):
        scratch = tempfile.mkdtemp(prefix="datasheet_plots_")
        self.addCleanup(shutil.rmtree, scratch)
        self.spec = os.path.join(scratch, "spec")
        shutil.copytree(self.original, self.spec)
        self.out = os.path.join(scratch, "doc")
        os.mkdir(self.out)

    def run_script(self, *extra):
        return subprocess.run([sys.executable, str(SCRIPT), self.spec, "--out", self.out, *extra],
                              capture_output=True, text=True, timeout=120)


# WORST CORNER

class WorstCornerTest(unittest.TestCase):
    def test_longest_settling_in_either_order(self):
        self.assertEqual(plots.worst_corner({"tt": 90.0, "ss_hot": 130.0}), "ss_hot")
        self.assertEqual(plots.worst_corner({"ss_hot": 130.0, "tt": 90.0}), "ss_hot")
        self.assertEqual(plots.worst_corner({"tt": 130.0, "ss_hot": 90.0}), "tt")
        self.assertEqual(plots.worst_corner({"ss_hot": 90.0, "tt": 130.0}), "tt")

    def test_nothing_to_compare_fails(self):
        with self.assertRaises(MeasureError):
            plots.worst_corner({})


# KNOWN ANSWERS

class CurveTest(Run):
    def test_closed_loop_gain_and_bandwidth(self):
        curves = plots.collect(self.spec)["closed_loop"]
        self.assertEqual(list(curves), list(plots.CORNERS))
        for corner, curve in curves.items():
            self.assertAlmostEqual(curve["gain_db"][0], 20 * math.log10(2), delta=0.01)
            self.assertAlmostEqual(curve["bandwidth_hz"] / NATURAL[corner], 1.0, delta=0.01)
            self.assertAlmostEqual(curve["half_power_db"], 20 * math.log10(2) - 3.0103, delta=0.01)

    def test_loop_gain_magnitude_and_phase(self):
        curves = plots.collect(self.spec)["loop_gain"]
        for corner, curve in curves.items():
            self.assertAlmostEqual(curve["gain_db"][0], 20 * math.log10(LOOP_GAIN[corner]), delta=0.05)
            self.assertAlmostEqual(curve["phase_deg"][0], 0.0, delta=0.2)
            pole = min(range(len(curve["freqs"])), key=lambda index: abs(curve["freqs"][index] - 1e5))
            expected = -45 - math.degrees(math.atan(1e5 / 3e7) + math.atan(1e5 / 1e8))
            self.assertAlmostEqual(curve["phase_deg"][pole], expected, delta=0.5)

    def test_step_at_slowest_corner_and_edge(self):
        step = plots.collect(self.spec)["step"]
        self.assertEqual(step["corner"], "ss_hot")
        self.assertAlmostEqual(step["settling_ns"], 1.5 * TAU["ss_hot"] * LN_1000 * 1e9, delta=1.0)
        self.assertAlmostEqual(step["edge_s"], EDGE_MIDDLES[SLOW_EDGE - 1], delta=1e-9)
        before, after = plots.STEP_WINDOW
        self.assertGreaterEqual(step["time"][0], step["edge_s"] - before)
        self.assertLessEqual(step["time"][-1], step["edge_s"] + after)
        # edge 3 takes the output from 0.9 V down to 0.4 V
        self.assertAlmostEqual(step["vout"][0], 0.9, delta=1e-3)
        self.assertAlmostEqual(step["vout"][-1], 0.4, delta=1e-3)

    def test_worst_corner_follows_the_tables(self):
        for slow, fast in (("ss_hot", "tt"), ("tt", "ss_hot")):
            write_settle(Path(self.spec, "settle", slow), 30e-9)
            write_settle(Path(self.spec, "settle", fast), 5e-9)
            self.assertEqual(plots.collect(self.spec)["step"]["corner"], slow)

    def test_overload_at_slowest_corner_and_clip(self):
        overload = plots.collect(self.spec)["overload"]
        self.assertEqual(list(overload["recovery"]), list(plots.CORNERS))
        self.assertEqual(overload["corner"], "ss_cold")
        self.assertEqual(overload["clip"], "low")
        expected = first_order_recovery("low", 1.5 * RECOVERY_TAU["ss_cold"])
        self.assertAlmostEqual(overload["recovery_ns"], expected, delta=0.1)
        self.assertAlmostEqual(overload["recovery"]["ss_cold"], expected, delta=0.1)
        self.assertAlmostEqual(overload["edge_s"], OVERLOAD_STARTS[3] + 0.5e-9, delta=1e-10)
        before, after = plots.OVERLOAD_WINDOW
        self.assertGreaterEqual(overload["time"][0], overload["edge_s"] - before)
        self.assertLessEqual(overload["time"][-1], overload["edge_s"] + after)
        # the output leaves the clip at VSS and ends at the reference
        self.assertAlmostEqual(overload["vout"][0], CLIPPED["low"], delta=1e-6)
        self.assertAlmostEqual(overload["vout"][-1], REFERENCE, delta=1e-6)
        self.assertAlmostEqual(overload["error_mv"][0], (CLIPPED["low"] - REFERENCE) * 1e3, delta=1e-3)
        self.assertAlmostEqual(overload["reference_v"], REFERENCE, delta=1e-9)

    def test_overload_worst_follows_the_tables(self):
        for slow, fast in (("ff_hot", "ss_cold"), ("ss_cold", "ff_hot")):
            for clip, edge in (("high", OVERLOAD_STARTS[1]), ("low", OVERLOAD_STARTS[3])):
                with self.subTest(slow=slow, clip=clip):
                    write_overload(Path(self.spec, "overload", slow), 80e-9, slow=clip)
                    write_overload(Path(self.spec, "overload", fast), 10e-9, slow=clip)
                    overload = plots.collect(self.spec)["overload"]
                    self.assertEqual(overload["corner"], slow)
                    self.assertEqual(overload["clip"], clip)
                    self.assertAlmostEqual(overload["edge_s"], edge + 0.5e-9, delta=1e-10)
                    self.assertAlmostEqual(overload["recovery_ns"], first_order_recovery(clip, 120e-9), delta=0.1)

    def test_function_ideal_is_minus_two_about_vref(self):
        function = plots.collect(self.spec)["function"]
        self.assertEqual(function["corner"], "tt")
        self.assertAlmostEqual(function["error_mv"], 7.25, delta=0.05)
        # first level is 0.65 V in, so 1.4 V out with VREF near 0.9 V
        index = min(range(len(function["time"])), key=lambda row: abs(function["time"][row] - 15.2e-6))
        self.assertAlmostEqual(function["ideal"][index], 1.4, delta=2e-3)
        self.assertAlmostEqual(function["sample"][index], 1.4 + SAMPLE_ERRORS[0], delta=2e-3)


# OUTPUT SPECTRUM

SECOND_HARMONIC = {"tt": -80, "ss_cold": -66, "ss_hot": -72, "ff_cold": -78, "ff_hot": -70, "tt_low": -75}  # dBc


class SpectrumTest(unittest.TestCase):
    def setUp(self):
        scratch = tempfile.mkdtemp(prefix="datasheet_plots_")
        self.addCleanup(shutil.rmtree, scratch)
        self.spec = os.path.join(scratch, "spec")
        for corner, level in SECOND_HARMONIC.items():
            self.write_corner(corner, level)
        self.out = os.path.join(scratch, "doc")
        os.mkdir(self.out)

    def write_corner(self, corner, level):
        folder = Path(self.spec, "distortion", corner)
        folder.mkdir(parents=True, exist_ok=True)
        write_distortion(folder, {"500k": record("500k", harmonics={2: level, 3: level - 15})})

    def spectrum(self):
        return plots.collect(self.spec, ["spectrum"])["spectrum"]

    def test_worst_corner_and_its_harmonics(self):
        spectrum = self.spectrum()
        self.assertEqual(spectrum["corner"], "ss_cold")
        self.assertEqual(list(spectrum["thd"])[:5], list(plots.CORNERS))
        self.assertIn("tt_low", spectrum["thd"])
        self.assertAlmostEqual(spectrum["hd2_db"], -66, delta=0.1)
        self.assertAlmostEqual(spectrum["hd3_db"], -81, delta=0.1)

        # two periods, so every second bin from 250 kHz on is a harmonic
        self.assertAlmostEqual(spectrum["freqs"][0], 250e3)
        self.assertEqual(spectrum["harmonic"][:4], [False, True, False, True])
        self.assertAlmostEqual(spectrum["level_db"][1], 0.0, delta=0.01)
        self.assertAlmostEqual(spectrum["level_db"][3], -66, delta=0.1)
        self.assertAlmostEqual(spectrum["level_db"][5], -81, delta=0.1)
        self.assertLess(spectrum["level_db"][2], -100)
        self.assertAlmostEqual(spectrum["freqs"][-1], 5.25e6)

    def test_worst_corner_in_either_order(self):
        for worse, better in (("tt_low", "ss_cold"), ("ss_cold", "tt_low")):
            self.write_corner(worse, -60)
            self.write_corner(better, -90)
            self.assertEqual(self.spectrum()["corner"], worse)

    def test_runs_with_lp_high_are_left_out(self):
        self.write_corner("ss_hot_lp_1", -50)
        spectrum = self.spectrum()
        self.assertEqual(spectrum["corner"], "ss_cold")
        self.assertNotIn("ss_hot_lp_1", spectrum["thd"])

    def test_locked_corner_missing_fails(self):
        shutil.rmtree(Path(self.spec, "distortion", "ff_cold"))
        with self.assertRaises(MeasureError) as caught:
            self.spectrum()
        self.assertIn("no such corner folder", str(caught.exception))

    def test_broken_table_fails(self):
        shutil.copy(CASES / "distortion_garbled.txt", Path(self.spec, "distortion", "tt_low", "distortion_500k.txt"))
        result = subprocess.run([sys.executable, str(SCRIPT), self.spec, "--plot", "spectrum", "--run", "test run",
                                 "--out", self.out], capture_output=True, text=True, timeout=120)
        self.assertEqual(result.returncode, 1, result.stderr)
        self.assertIn("distortion_500k.txt:4: not a number", result.stderr)
        self.assertEqual(os.listdir(self.out), [])


# MISSING OR BROKEN INPUT

class BrokenRunTest(Run):
    def assert_fails(self, words):
        with self.assertRaises(MeasureError) as caught:
            plots.collect(self.spec)
        self.assertIn(words, str(caught.exception))

        result = self.run_script("--run", "test run")
        self.assertEqual(result.returncode, 1, result.stderr)
        self.assertIn(words, result.stderr)
        self.assertEqual(os.listdir(self.out), [])

    def test_missing_spec_folder(self):
        shutil.rmtree(self.spec)
        self.assert_fails("no such folder")

    def test_missing_bench_folder(self):
        shutil.rmtree(Path(self.spec, "loop"))
        self.assert_fails(os.path.join(self.spec, "loop") + ": no such bench folder")

    def test_missing_corner_folder(self):
        shutil.rmtree(Path(self.spec, "ac", "ff_hot"))
        self.assert_fails(os.path.join(self.spec, "ac", "ff_hot") + ": no such corner folder")

    def test_missing_table(self):
        os.remove(Path(self.spec, "function", "tt", "function.txt"))
        self.assert_fails("function.txt")

    def test_garbled_number(self):
        shutil.copy(CASES / "plots_ac_garbled.txt", Path(self.spec, "ac", "ss_cold", "ac_0v9.txt"))
        self.assert_fails("ac_0v9.txt:4: not a number")

    def test_too_few_frequencies(self):
        shutil.copy(CASES / "plots_loop_short.txt", Path(self.spec, "loop", "ff_cold", "loop_0v9_current.txt"))
        self.assert_fails("too few for a sweep")

    def test_missing_overload_table(self):
        os.remove(Path(self.spec, "overload", "ss_hot", "overload.txt"))
        self.assert_fails("overload.txt")

    def test_garbled_overload_table(self):
        shutil.copy(CASES / "overload_garbled.txt", Path(self.spec, "overload", "tt", "overload.txt"))
        self.assert_fails("overload.txt:4: 3 columns")

    def test_missing_output_column(self):
        shutil.copy(CASES / "plots_settle_no_output.txt", Path(self.spec, "settle", "tt", "settle.txt"))
        self.assert_fails("no column v(vout)")

    def test_run_must_be_named(self):
        for extra in ((), ("--run", "  ")):
            result = self.run_script(*extra)
            self.assertEqual(result.returncode, 2, result.stderr)
            self.assertIn("--run", result.stderr)
        self.assertEqual(os.listdir(self.out), [])


if __name__ == "__main__":
    unittest.main()
