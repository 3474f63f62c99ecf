import cmath
import itertools
import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import measure_frequency as measure  # noqa: E402
from waveform import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


# SYNTHETIC TABLES

def sweep(start, stop, per_decade=50):
    count = round(math.log10(stop / start) * per_decade)
    return [start * 10 ** (index / per_decade) for index in range(count + 1)]


def write_table(path, freqs, columns):
    """A table as ngspice's wrdata writes it, with a complex vector in two columns."""
    names = ["frequency"]
    for name, values in columns.items():
        names += [name] * (2 if isinstance(values[0], complex) else 1)
    lines = [" ".join(names)]
    for index, frequency in enumerate(freqs):
        words = [f"{frequency:.10e}"]
        for values in columns.values():
            value = values[index]
            words += [f"{value.real:.10e}", f"{value.imag:.10e}"] if isinstance(value, complex) else [f"{value:.10e}"]
        lines.append(" ".join(words))
    Path(path).write_text("\n".join(lines) + "\n")


def second_order(frequency, natural, quality, gain=-2.0):
    s = 1j * frequency / natural
    return gain / (s * s + s / quality + 1)


def second_order_bandwidth(natural, quality):
    half = 1 - 1 / (2 * quality * quality)
    return natural * math.sqrt(half + math.sqrt(half * half + 1))


def second_order_peaking_db(quality):
    if quality <= 1 / math.sqrt(2):
        return 0.0
    return 20 * math.log10(quality / math.sqrt(1 - 1 / (4 * quality * quality)))


def write_ac(folder, level, natural, quality):
    freqs = sweep(100, 10e9)
    pin = [1 / (1 + 1j * f / 30e6) for f in freqs]  # source pole, so the pin is not the source
    output = [into * second_order(f, natural, quality) for f, into in zip(freqs, pin)]
    write_table(Path(folder, f"ac_{level}.txt"), freqs, {"v(vin_pin)": pin, "v(vout)": output})


def supply_and_output(freqs, gain, zero):
    supply = [0.98 / (1 + 1j * f / 40e6) for f in freqs]
    return supply, [ripple * gain * (1 + 1j * f / zero) for f, ripple in zip(freqs, supply)]


def write_psrr(folder, level, gain, zero):
    freqs = sweep(1.3e3, 10e9)
    supply, output = supply_and_output(freqs, gain, zero)
    write_table(Path(folder, f"psrr_{level}.txt"), freqs, {"v(vdd_pin)": supply, "v(vout)": output})


def fractional_loop(unity, order, phase_margin):
    """Loop gain (unity/(200 Hz + jf))^order with a pure delay, and its gain margin in dB.

    The 200 Hz pole gives the loop a finite gain below the sweep and moves
    the margins by less than 0.002 deg, so both are known in closed form.
    """
    lag = 180 - 90 * order - phase_margin  # phase of the delay at unity gain, deg
    delay = math.radians(lag) / (2 * math.pi * unity)
    gain_margin = 20 * order * math.log10((180 - 90 * order) / lag)

    def loop(frequency):
        pole = complex(200, frequency)
        return (unity / abs(pole)) ** order * cmath.exp(-1j * (order * cmath.phase(pole) + 2 * math.pi * frequency * delay))

    return loop, gain_margin


def probe_runs(freqs, loop):
    """What the two probe runs read on a two-port whose Tian loop gain is loop.

    Port x is the positive side of the zero-volt source, where the current is
    injected, and port y the other. The ports see each other both ways, so a
    formula that drops the reverse path gets another answer.
    """
    voltage_run, current_run = [], []
    for frequency in freqs:
        p = 1e-4
        s = 2e-5 + 2j * math.pi * frequency * 50e-15
        r = 5e-5
        q = loop(frequency) * (p + s) - r
        total = p + q + r + s
        voltage_run.append(((q + s) / total, (q * r - p * s) / total))
        current_run.append((1 / total, (r + s) / total))
    return voltage_run, current_run


def write_loop(folder, level, loop):
    freqs = sweep(100, 10e9)
    voltage_run, current_run = probe_runs(freqs, loop)
    for run, pairs in (("voltage", voltage_run), ("current", current_run)):
        write_table(Path(folder, f"loop_{level}_{run}.txt"), freqs,
                    {"v(inn_fb)": [pair[0] for pair in pairs], "i(vprobe)": [pair[1] for pair in pairs]})


def write_offset(folder, inverting, reference=0.9):
    rows = f"{0.9:.10e} {inverting:.10e} {reference:.10e}"
    Path(folder, "loop_offset.txt").write_text(f"v-sweep v(inn_amp) v(vref_pin)\n{rows}\n")


def three_pole_loop(low_frequency_gain):
    """Loop gain with poles at 100 kHz, 30 MHz and 100 MHz, so it crosses unity and -180 deg."""
    def loop(frequency):
        return low_frequency_gain / ((1 + 1j * frequency / 1e5) * (1 + 1j * frequency / 3e7) * (1 + 1j * frequency / 1e8))
    return loop


class Folder(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="measure_frequency_")
        self.addCleanup(shutil.rmtree, self.folder)


# CURVES

class CurveTest(unittest.TestCase):
    def test_crossing_is_interpolated_in_log_frequency(self):
        freqs = [1.0, 10.0, 100.0]
        self.assertAlmostEqual(measure.crossings(freqs, [0.0, 1.0, 2.0], 1.5)[0], 10 ** 1.5, places=9)

    def test_crossings_in_both_directions(self):
        freqs = [1.0, 10.0, 100.0, 1000.0]
        found = measure.crossings(freqs, [-1.0, 1.0, 1.0, -1.0], 0.0)
        self.assertEqual(len(found), 2)
        self.assertAlmostEqual(found[0], math.sqrt(10), places=9)
        self.assertAlmostEqual(found[1], math.sqrt(1e5), places=6)

    def test_phase_is_unwrapped_past_minus_180(self):
        values = [cmath.exp(1j * math.radians(angle)) for angle in range(0, -400, -20)]
        phases = measure.unwrapped_degrees(values)
        for angle, phase in zip(range(0, -400, -20), phases):
            self.assertAlmostEqual(phase, angle, places=9)

    def test_value_outside_sweep_fails(self):
        with self.assertRaises(MeasureError):
            measure.value_at([1.0, 10.0, 100.0], [0.0, 1.0, 2.0], 1e3, "table")

    def test_falling_frequencies_fail(self):
        with self.assertRaises(MeasureError):
            measure.frequencies({"frequency": [1.0, 3.0, 2.0]}, "table")


# CLOSED-LOOP RESPONSE

class ClosedLoopTest(unittest.TestCase):
    def check(self, natural, quality, peaking_tolerance=5e-3):
        freqs = sweep(100, 10e9)
        bandwidth, peaking = measure.closed_loop(freqs, [second_order(f, natural, quality) for f in freqs])
        self.assertAlmostEqual(bandwidth / second_order_bandwidth(natural, quality), 1, delta=1e-3)
        self.assertAlmostEqual(peaking, second_order_peaking_db(quality), delta=peaking_tolerance)

    def test_peaking_response(self):
        self.check(10e6, 1.0)  # 12.72 MHz, 1.25 dB

    def test_flat_response(self):
        self.check(10e6, 1 / math.sqrt(2))  # 10 MHz, no peaking

    def test_two_real_poles(self):
        self.check(10e6, 0.5)  # 6.44 MHz

    def test_strong_peaking(self):
        self.check(25e6, 3.0, peaking_tolerance=0.02)  # 9.66 dB on a narrow peak

    def test_response_that_never_falls_fails(self):
        freqs = sweep(100, 1e9)
        with self.assertRaises(MeasureError):
            measure.closed_loop(freqs, [-2.0 + 0j for _ in freqs])


class AcBenchTest(Folder):
    def test_figures_are_taken_from_the_input_pin(self):
        for level in measure.LEVELS:
            write_ac(self.folder, level, 10e6, 1.0)
        figures = measure.ac(self.folder)
        self.assertAlmostEqual(figures["bw_mhz"], second_order_bandwidth(10e6, 1.0) / 1e6, delta=0.02)
        self.assertAlmostEqual(figures["peaking_db"], second_order_peaking_db(1.0), delta=5e-3)

    def test_worst_level_in_any_order(self):
        cases = [(20e6, 0.6), (10e6, 0.8), (15e6, 1.2)]
        for order in itertools.permutations(cases):
            for level, (natural, quality) in zip(measure.LEVELS, order):
                write_ac(self.folder, level, natural, quality)
            figures = measure.ac(self.folder)
            self.assertAlmostEqual(figures["bw_mhz"], second_order_bandwidth(10e6, 0.8) / 1e6, delta=0.02)
            self.assertAlmostEqual(figures["peaking_db"], second_order_peaking_db(1.2), delta=5e-3)
            self.assertEqual(figures["bw_mhz"], min(figures[f"bw_mhz_{level}"] for level in measure.LEVELS))

    def test_missing_level_fails(self):
        for level in measure.LEVELS[:2]:
            write_ac(self.folder, level, 10e6, 1.0)
        with self.assertRaises(MeasureError):
            measure.ac(self.folder)

    def test_missing_column_fails(self):
        freqs = sweep(100, 1e9)
        for level in measure.LEVELS:
            write_table(Path(self.folder, f"ac_{level}.txt"), freqs, {"v(vout)": [second_order(f, 1e7, 1) for f in freqs]})
        with self.assertRaises(MeasureError):
            measure.ac(self.folder)

    def test_truncated_table_fails(self):
        for level in measure.LEVELS:
            shutil.copy(CASES / "ac_truncated.txt", Path(self.folder, f"ac_{level}.txt"))
        with self.assertRaises(MeasureError):
            measure.ac(self.folder)


# SUPPLY REJECTION

class RejectionTest(Folder):
    def test_known_rejection_between_grid_points(self):
        freqs = sweep(1.3e3, 10e9)
        self.assertNotIn(1e6, freqs)
        supply, output = supply_and_output(freqs, 0.01, 200e3)
        expected = -20 * math.log10(0.01 * math.sqrt(1 + 25))  # 25.85 dB
        self.assertAlmostEqual(measure.rejection(freqs, supply, output), expected, delta=0.01)

    def test_worst_level_in_any_order(self):
        cases = [(0.003, 100e3), (0.01, 200e3), (0.02, 2e6)]  # 30.4, 25.85 and 33.0 dB
        expected = -20 * math.log10(0.01 * math.sqrt(1 + 25))
        for order in itertools.permutations(cases):
            for level, (gain, zero) in zip(measure.LEVELS, order):
                write_psrr(self.folder, level, gain, zero)
            figures = measure.psrr(self.folder)
            self.assertAlmostEqual(figures["psrr_db"], expected, delta=0.01)
            self.assertEqual(sorted(figures), ["psrr_db", "psrr_db_0v4", "psrr_db_0v9", "psrr_db_1v4"])

    def test_sweep_that_misses_the_ripple_frequency_fails(self):
        freqs = sweep(1e3, 500e3)
        supply, output = supply_and_output(freqs, 0.01, 200e3)
        with self.assertRaises(MeasureError):
            measure.rejection(freqs, supply, output)


# LOOP GAIN

class LoopTest(Folder):
    def margins(self, loop):
        freqs = sweep(100, 10e9)
        return measure.margins(freqs, measure.tian_loop_gain(*probe_runs(freqs, loop)))

    def test_tian_formula_recovers_the_loop_gain(self):
        loop, _ = fractional_loop(50e6, 1, 60)
        freqs = sweep(1e3, 1e9, 5)
        for frequency, found in zip(freqs, measure.tian_loop_gain(*probe_runs(freqs, loop))):
            self.assertAlmostEqual(abs(found / loop(frequency) - 1), 0, delta=1e-9)

    def test_known_margins(self):
        loop, gain_margin = fractional_loop(50e6, 1, 60)
        self.assertAlmostEqual(gain_margin, 20 * math.log10(3), places=9)  # -180 deg at 150 MHz
        phase_margin, found = self.margins(loop)
        self.assertAlmostEqual(phase_margin, 60, delta=0.05)
        self.assertAlmostEqual(found, gain_margin, delta=0.02)

    def test_known_margins_near_the_limits(self):
        loop, gain_margin = fractional_loop(8e6, 1.2, 30)
        phase_margin, found = self.margins(loop)
        self.assertAlmostEqual(phase_margin, 30, delta=0.05)
        self.assertAlmostEqual(found, gain_margin, delta=0.02)

    def test_worst_of_several_unity_crossings(self):
        # Gain and phase are straight lines on a log-frequency axis between
        # knots on the sweep's grid, so interpolation is exact. The gain
        # crosses unity at 10, 25.1 and 50.1 MHz, where the phase margin is
        # 50, 34 and 22 deg, and the phase reaches -180 deg at 178 MHz,
        # 22 dB below unity.
        def line(knots, frequency):
            x = math.log10(frequency)
            for (x1, y1), (x2, y2) in zip(knots, knots[1:]):
                if x <= x2:
                    return y1 + (y2 - y1) * (x - x1) / (x2 - x1)
            return knots[-1][1]

        gain = [(2, 100), (7.2, -4), (7.6, 4), (10, -92)]
        phase = [(2, -5), (6, -90), (10, -250)]

        def loop(frequency):
            return 10 ** (line(gain, frequency) / 20) * cmath.exp(1j * math.radians(line(phase, frequency)))

        phase_margin, gain_margin = self.margins(loop)
        self.assertAlmostEqual(phase_margin, 22, delta=1e-6)
        self.assertAlmostEqual(gain_margin, 22, delta=1e-6)

    def test_worst_level_in_any_order(self):
        # The level with the least phase margin is not the one with the least gain margin.
        cases = [fractional_loop(20e6, 1.5, 40), fractional_loop(20e6, 1, 60), fractional_loop(60e6, 0.7, 80)]
        self.assertLess(cases[2][1], min(cases[0][1], cases[1][1]))
        write_offset(self.folder, 0.9)
        for order in itertools.permutations(cases):
            for level, (loop, _) in zip(measure.LEVELS, order):
                write_loop(self.folder, level, loop)
            figures = measure.loop(self.folder)
            self.assertAlmostEqual(figures["phase_margin_deg"], 40, delta=0.05)
            self.assertAlmostEqual(figures["gain_margin_db"], cases[2][1], delta=0.02)
            self.assertEqual(figures["gain_margin_db"], min(figures[f"gain_margin_db_{level}"] for level in measure.LEVELS))

    def test_phase_that_never_reaches_minus_180_fails(self):
        with self.assertRaises(MeasureError):
            self.margins(lambda frequency: 50e6 / (200 + 1j * frequency))

    def test_positive_feedback_fails(self):
        loop, _ = fractional_loop(20e6, 1, 60)
        with self.assertRaises(MeasureError):
            self.margins(lambda frequency: -loop(frequency))

    def test_loop_below_unity_fails(self):
        with self.assertRaises(MeasureError):
            self.margins(lambda frequency: 0.5 / (1 + 1j * frequency / 1e6) ** 3)

    def test_missing_current_run_fails(self):
        for level in measure.LEVELS:
            write_loop(self.folder, level, fractional_loop(50e6, 1, 60)[0])
        write_offset(self.folder, 0.9)
        os.remove(Path(self.folder, "loop_0v9_current.txt"))
        with self.assertRaises(MeasureError):
            measure.loop(self.folder)

    def test_known_low_frequency_loop_gain(self):
        for level in measure.LEVELS:
            write_loop(self.folder, level, three_pole_loop(250))
        write_offset(self.folder, 0.9)
        figures = measure.loop(self.folder)
        self.assertAlmostEqual(figures["loop_gain"], 250 / abs(1 + 1e-3j), delta=0.01)  # at 100 Hz

    def test_worst_loop_gain_in_any_order(self):
        write_offset(self.folder, 0.9)
        for order in itertools.permutations((400, 120, 250)):
            for level, gain in zip(measure.LEVELS, order):
                write_loop(self.folder, level, three_pole_loop(gain))
            figures = measure.loop(self.folder)
            self.assertAlmostEqual(figures["loop_gain"], 120, delta=0.01)
            for level, gain in zip(measure.LEVELS, order):
                self.assertAlmostEqual(figures[f"loop_gain_{level}"], gain, delta=0.01)


class OffsetTest(Folder):
    def test_known_offset_and_sign(self):
        write_offset(self.folder, 0.9012, 0.9)
        self.assertAlmostEqual(measure.offset(self.folder)["offset_systematic_mv"], 1.2, delta=1e-6)
        write_offset(self.folder, 0.9, 0.9012)
        self.assertAlmostEqual(measure.offset(self.folder)["offset_systematic_mv"], -1.2, delta=1e-6)

    def test_missing_table_fails(self):
        with self.assertRaises(MeasureError):
            measure.offset(self.folder)

    def test_bad_table_fails(self):
        tables = {
            "garbled": "v-sweep v(inn_amp) v(vref_pin)\n0.9 0.9012 garbled\n",
            "missing column": "v-sweep v(inn_amp)\n0.9 0.9012\n",
            "sweep instead of operating point": "v-sweep v(inn_amp) v(vref_pin)\n0.8 0.8 0.9\n0.9 0.9 0.9\n",
        }
        for case, text in tables.items():
            with self.subTest(case):
                Path(self.folder, "loop_offset.txt").write_text(text)
                with self.assertRaises(MeasureError):
                    measure.offset(self.folder)


# NOISE

class NoiseTest(Folder):
    def test_white_noise(self):
        freqs = sweep(0.5, 20e6)
        rms = measure.integrated_noise(freqs, [20e-9] * len(freqs))
        self.assertAlmostEqual(rms / (20e-9 * math.sqrt(10e6 - 1)), 1, delta=1e-9)  # 63.2 uV

    def test_flicker_and_white_noise(self):
        corner = 100e3
        freqs = sweep(0.5, 20e6)
        density = [20e-9 * math.sqrt(1 + corner / f) for f in freqs]
        expected = 20e-9 * math.sqrt(10e6 - 1 + corner * math.log(10e6))  # 68.2 uV
        self.assertAlmostEqual(measure.integrated_noise(freqs, density) / expected, 1, delta=1e-4)

    def test_bench_prints_microvolts(self):
        freqs = sweep(0.5, 20e6)
        write_table(Path(self.folder, "noise.txt"), freqs, {"onoise_spectrum": [20e-9] * len(freqs)})
        self.assertAlmostEqual(measure.noise(self.folder)["noise_uvrms"], 20e-3 * math.sqrt(10e6 - 1), delta=1e-3)

    def test_sweep_short_of_the_band_fails(self):
        freqs = sweep(10, 20e6)
        with self.assertRaises(MeasureError):
            measure.integrated_noise(freqs, [20e-9] * len(freqs))

    def test_missing_table_fails(self):
        with self.assertRaises(MeasureError):
            measure.noise(self.folder)


# COMMAND LINE

class CommandTest(Folder):
    def run_measure(self, bench):
        return subprocess.run([sys.executable, str(ROOT / "bench" / "measure_frequency.py"), bench, self.folder],
                              capture_output=True, text=True, cwd=ROOT)

    def test_prints_figures(self):
        for level in measure.LEVELS:
            write_psrr(self.folder, level, 0.01, 200e3)
        done = self.run_measure("psrr")
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertRegex(done.stdout, r"(?m)^psrr_db = 25\.8")

    def test_empty_folder_fails(self):
        for bench in measure.MEASURES:
            done = self.run_measure(bench)
            self.assertNotEqual(done.returncode, 0)
            self.assertNotIn(" = ", done.stdout)

    def test_garbled_table_fails(self):
        Path(self.folder, "noise.txt").write_text("frequency onoise_spectrum\n1.0 2e-8\n10.0 garbled\n")
        done = self.run_measure("noise")
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(done.stdout, "")


if __name__ == "__main__":
    unittest.main()
