import math
import random
import shutil
import subprocess
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure_spectrum  # noqa: E402
from test_measure_time import Folder as TableFolder  # noqa: E402
from test_measure_time import write_table  # noqa: E402
from waveform import MeasureError  # noqa: E402

AMPLITUDE = 0.5  # V at VOUT, a quarter of it at the input pin


def uneven_time(start, stop, step, seed):
    """Time points as ngspice writes them after tstart: first point late, steps of 30 to 100 % of the limit."""
    draw = random.Random(seed)
    time = [start + draw.uniform(0.05, 0.9) * step]
    while time[-1] < stop:
        time.append(min(time[-1] + draw.uniform(0.3, 1.0) * step, stop))
    return time


def record(tone, harmonics=None, tones=None, periods=2, start_periods=4, frequency=None, seed=1,
           step_share=1.0, settling=None):
    """Input and output columns of one run of the deck.

    harmonics maps an order to its level in dBc, tones maps a frequency in Hz
    to its level in dBc, settling is (dBc, time constant) of a decaying tone
    at 1.5 times the fundamental.
    """
    deck_frequency = measure_spectrum.TONES[tone]
    frequency = frequency or deck_frequency
    period = 1 / deck_frequency
    points = measure_spectrum.points_per_period(deck_frequency, measure_spectrum.GRID_LIMITS[tone])
    start = start_periods * period
    time = uneven_time(start, start + periods * period, step_share * period / points, seed)

    others = [(order * frequency, level, 0.3 * order) for order, level in (harmonics or {}).items()]
    others += [(other, level, 0.7) for other, level in (tones or {}).items()]
    vin, vout = [], []
    for now in time:
        phase = 2 * math.pi * frequency * now
        vin.append(0.9 + AMPLITUDE / 2 * math.sin(phase))
        value = 0.9 - AMPLITUDE * math.sin(phase)
        for other, level, offset in others:
            value += AMPLITUDE * 10 ** (level / 20) * math.sin(2 * math.pi * other * now + offset)
        if settling:
            level, tau = settling
            value += AMPLITUDE * 10 ** (level / 20) * math.exp(-now / tau) * math.sin(1.5 * phase)
        vout.append(value)
    return {"time": time, "v(vin_pin)": vin, "v(vout)": vout}


def write_distortion(folder, runs=None):
    """Both tables of the deck, each tone clean unless runs gives its record."""
    runs = runs or {}
    for tone in measure_spectrum.TONES:
        columns = runs.get(tone) or record(tone, harmonics={2: -80, 3: -90})
        write_table(folder, f"distortion_{tone}", columns)


class Folder(TableFolder):
    def measure(self, **runs):
        write_distortion(self.folder, runs)
        return measure_spectrum.distortion(self.folder)


# KNOWN HARMONICS

class HarmonicTest(Folder):
    def test_third_harmonic_on_uneven_points(self):
        for tone in measure_spectrum.TONES:
            figures = self.measure(**{tone: record(tone, harmonics={3: -60})})
            self.assertAlmostEqual(figures[f"hd3_{tone}_db"], -60, delta=0.1)
            self.assertAlmostEqual(figures[f"thd_{tone}_db"], -60, delta=0.1)
            self.assertLess(figures[f"hd2_{tone}_db"], -100)
            self.assertAlmostEqual(figures[f"amplitude_{tone}_v"], AMPLITUDE, delta=1e-4)

    def test_second_and_third_kept_apart(self):
        figures = self.measure(**{"500k": record("500k", harmonics={2: -60, 3: -75})})
        self.assertAlmostEqual(figures["hd2_500k_db"], -60, delta=0.1)
        self.assertAlmostEqual(figures["hd3_500k_db"], -75, delta=0.1)

        figures = self.measure(**{"500k": record("500k", harmonics={2: -75, 3: -60})})
        self.assertAlmostEqual(figures["hd2_500k_db"], -75, delta=0.1)
        self.assertAlmostEqual(figures["hd3_500k_db"], -60, delta=0.1)

    def test_thd_sums_orders_two_to_nine(self):
        # The 10th harmonic is neither distortion nor floor.
        figures = self.measure(**{"100k": record("100k", harmonics={2: -70, 9: -70, 10: -50})})
        self.assertAlmostEqual(figures["thd_100k_db"], -70 + 10 * math.log10(2), delta=0.1)
        self.assertLess(figures["floor_100k_db"], -100)

    def test_tones_kept_apart(self):
        figures = self.measure(**{"100k": record("100k", harmonics={2: -65}),
                                  "500k": record("500k", harmonics={2: -85})})
        self.assertAlmostEqual(figures["hd2_100k_db"], -65, delta=0.1)
        self.assertAlmostEqual(figures["hd2_500k_db"], -85, delta=0.1)

    def test_more_periods(self):
        figures = self.measure(**{"500k": record("500k", harmonics={3: -60}, periods=3)})
        self.assertAlmostEqual(figures["hd3_500k_db"], -60, delta=0.1)


# FLOOR

class FloorTest(Folder):
    def test_floor_reads_a_tone_between_harmonics(self):
        figures = self.measure(**{"500k": record("500k", harmonics={2: -60}, tones={750e3: -85})})
        self.assertAlmostEqual(figures["floor_500k_db"], -85, delta=0.1)
        self.assertAlmostEqual(figures["thd_500k_db"], -60, delta=0.1)

    def test_floor_near_the_thd_fails(self):
        with self.assertRaises(MeasureError) as caught:
            self.measure(**{"500k": record("500k", harmonics={2: -60}, tones={750e3: -65})})
        self.assertIn("within 10 dB", str(caught.exception))

    def test_start_up_in_the_window_fails(self):
        with self.assertRaises(MeasureError) as caught:
            self.measure(**{"100k": record("100k", harmonics={2: -70}, settling=(0, 10e-6))})
        self.assertIn("within 10 dB", str(caught.exception))


# BROKEN RECORDS

class BrokenRecordTest(Folder):
    def assert_fails(self, words, **runs):
        with self.assertRaises(MeasureError) as caught:
            self.measure(**runs)
        self.assertIn(words, str(caught.exception))

    def test_window_of_part_periods_fails(self):
        self.assert_fails("not a whole number of periods", **{"500k": record("500k", periods=2.5)})
        self.assert_fails("not a whole number of periods", **{"100k": record("100k", periods=2.1)})

    def test_one_period_fails(self):
        self.assert_fails("at least 2", **{"500k": record("500k", periods=1)})

    def test_three_rows_fail(self):
        columns = record("100k")
        short = {name: values[:3] for name, values in columns.items()}
        self.assert_fails("too few", **{"100k": short})

    def test_coarse_step_fails(self):
        self.assert_fails("coarser than", **{"500k": record("500k", step_share=1.5)})

    def test_tone_of_another_frequency_fails(self):
        self.assert_fails("input tone lies in bin", **{"500k": record("500k", frequency=1e6)})

    def test_dead_output_fails(self):
        columns = record("100k")
        columns["v(vout)"] = [0.9 + 1e-3 * value for value in columns["v(vin_pin)"]]
        self.assert_fails("not working", **{"100k": columns})

    def test_missing_table_fails(self):
        write_distortion(self.folder)
        Path(self.folder, "distortion_500k.txt").unlink()
        with self.assertRaises(MeasureError) as caught:
            measure_spectrum.distortion(self.folder)
        self.assertIn("distortion_500k.txt", str(caught.exception))

    def test_garbled_table_fails(self):
        write_distortion(self.folder)
        shutil.copy(CASES / "distortion_garbled.txt", Path(self.folder, "distortion_100k.txt"))
        with self.assertRaises(MeasureError) as caught:
            measure_spectrum.distortion(self.folder)
        self.assertIn("distortion_100k.txt:4: not a number", str(caught.exception))


# COMMAND

class CommandTest(Folder):
    def run_reader(self):
        return subprocess.run([sys.executable, str(ROOT / "bench" / "measure_spectrum.py"), "distortion", self.folder],
                              capture_output=True, text=True, timeout=120)

    def test_prints_every_figure(self):
        write_distortion(self.folder)
        result = self.run_reader()
        self.assertEqual(result.returncode, 0, result.stderr)
        names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
        for tone in measure_spectrum.TONES:
            for figure in ("thd", "hd2", "hd3", "floor"):
                self.assertIn(f"{figure}_{tone}_db", names)

    def test_failure_exits_non_zero(self):
        write_distortion(self.folder, {"500k": record("500k", periods=2.5)})
        result = self.run_reader()
        self.assertEqual(result.returncode, 1)
        self.assertIn("not a whole number of periods", result.stderr)
        self.assertEqual(result.stdout, "")


if __name__ == "__main__":
    unittest.main()
