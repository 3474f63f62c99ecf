import bisect
import math
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import measure_time  # noqa: E402
from waveform import MeasureError  # noqa: E402

BAND = 0.5e-3
LN_1000 = math.log(0.5 / BAND)


def write_table(folder, name, columns):
    names = list(columns)
    with open(Path(folder) / f"{name}.txt", "w") as handle:
        handle.write(" ".join(f"{column:<16}" for column in names) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value: .12e}" for value in row) + "\n")


def grid(start, stop, step):
    count = round((stop - start) / step)
    return [start + index * step for index in range(count + 1)]


def ramp(time, start, duration, before, after):
    if time <= start:
        return before
    if time >= start + duration:
        return after
    return before + (after - before) * (time - start) / duration


def run_measure(*arguments):
    return subprocess.run(
        [sys.executable, str(ROOT / "bench" / "measure_time.py"), *arguments],
        capture_output=True,
        text=True,
        cwd=ROOT,
    )


class Folder(unittest.TestCase):
    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory()
        self.folder = self.scratch.name

    def tearDown(self):
        self.scratch.cleanup()

    def assert_script_fails(self, measure, where):
        result = run_measure(measure, self.folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertIn(where, result.stderr)


# SETTLING

EDGE_STARTS = [1e-6, 3.5e-6, 6e-6, 8.5e-6]
INPUT_LEVELS = [0.9, 0.65, 0.9, 1.15, 0.9]


def settle_waveforms(taus, delay=0.0, edge_time=1e-9, shapes=None, step=0.5e-9, gain=-2.0, time=None):
    """Input steps as in the deck, output as first-order responses from each 50 % point."""
    shapes = shapes or {}
    time = time or grid(0, 11e-6, step)
    midpoints = [start + edge_time / 2 for start in EDGE_STARTS]
    finals = [0.9 + gain * (level - 0.9) for level in INPUT_LEVELS]
    vin, vout = [], []
    for now in time:
        level = INPUT_LEVELS[0]
        for number, start in enumerate(EDGE_STARTS):
            level = ramp(now, start, edge_time, level, INPUT_LEVELS[number + 1])
        vin.append(level)

        value = finals[0]
        for number, middle in enumerate(midpoints):
            if now <= middle:
                break
            since = now - middle
            shape = shapes.get(number + 1)
            if shape:
                value = shape(since, finals[number], finals[number + 1])
            elif since <= delay:
                value = finals[number]
            else:
                decay = math.exp(-(since - delay) / taus[number])
                value = finals[number + 1] + (finals[number] - finals[number + 1]) * decay
        vout.append(value)
    return {"time": time, "v(vin_pin)": vin, "v(vout)": vout}


def stepped_grid(before=250e-9, after=500e-9, fine=0.5e-9, coarse=220e-9, stop=11e-6):
    """Fine steps from before each input edge until after it and over the last stretch, coarse ones elsewhere."""
    stretches = [(start - before, start + after) for start in EDGE_STARTS] + [(stop - before, stop)]
    time, now = [], 0.0
    for fine_start, fine_stop in stretches:
        for low, high, step in ((now, fine_start, coarse), (fine_start, fine_stop, fine)):
            count = math.ceil((high - low) / step - 1e-9)
            time += [low + (high - low) * index / count for index in range(count)]
        now = fine_stop
    return time + [stop]


class SettleTest(Folder):
    def run_settle(self, columns):
        write_table(self.folder, "settle", columns)
        return measure_time.settle(self.folder)

    def test_first_order_edges(self):
        taus = [10e-9, 20e-9, 30e-9, 40e-9]
        figures = self.run_settle(settle_waveforms(taus))
        for number, tau in enumerate(taus, start=1):
            self.assertAlmostEqual(figures[f"settling_edge{number}_ns"], tau * LN_1000 * 1e9, delta=0.05)
        self.assertAlmostEqual(figures["settling_ns"], 40e-9 * LN_1000 * 1e9, delta=0.05)
        self.assertEqual(figures["settling_worst_edge"], 4)

    def test_worst_in_either_order(self):
        taus = [10e-9, 20e-9, 30e-9, 40e-9]
        forward = self.run_settle(settle_waveforms(taus))
        backward = self.run_settle(settle_waveforms(taus[::-1]))
        self.assertAlmostEqual(forward["settling_ns"], backward["settling_ns"], delta=0.01)
        self.assertAlmostEqual(backward["settling_edge1_ns"], 40e-9 * LN_1000 * 1e9, delta=0.05)
        self.assertEqual(backward["settling_worst_edge"], 1)

    def test_rising_and_falling_output_kept_apart(self):
        # Edges 1 and 4 raise the output, 2 and 3 lower it.
        taus = [12e-9, 33e-9, 21e-9, 15e-9]
        figures = self.run_settle(settle_waveforms(taus))
        for number, tau in enumerate(taus, start=1):
            self.assertAlmostEqual(figures[f"settling_edge{number}_ns"], tau * LN_1000 * 1e9, delta=0.05)

    def test_timed_from_input_midpoint(self):
        # A 10 ns input edge puts its 50 % point 5 ns after its start.
        figures = self.run_settle(settle_waveforms([20e-9] * 4, delay=25e-9, edge_time=10e-9))
        expected = (25e-9 + 20e-9 * LN_1000) * 1e9
        for number in range(1, 5):
            self.assertAlmostEqual(figures[f"settling_edge{number}_ns"], expected, delta=0.05)

    def test_last_exit_from_band(self):
        def bump(since, before, after):
            # In the band from 50 ns, out again from 80 to 97.5 ns.
            if since < 50e-9:
                return before + (after - before) * since / 50e-9
            peak = 2e-3 * (1 if after > before else -1)
            if since < 80e-9:
                return after
            if since < 90e-9:
                return after + peak * (since - 80e-9) / 10e-9
            if since < 100e-9:
                return after + peak * (100e-9 - since) / 10e-9
            return after

        figures = self.run_settle(settle_waveforms([10e-9] * 4, shapes={2: bump}))
        self.assertAlmostEqual(figures["settling_edge2_ns"], 97.5, delta=0.01)
        self.assertAlmostEqual(figures["settling_ns"], 97.5, delta=0.01)

    def test_never_settled_reports_whole_hold(self):
        def ripple(since, before, after):
            return after + 2e-3 * math.sin(2 * math.pi * since / 100e-9)

        figures = self.run_settle(settle_waveforms([10e-9] * 4, shapes={3: ripple}))
        self.assertAlmostEqual(figures["settling_edge3_ns"], 2500 - 5, delta=0.01)
        self.assertEqual(figures["settling_worst_edge"], 3)

    def test_bench_time_steps(self):
        # The bench steps 220 ns outside 250 ns before each edge to 500 ns after it.
        taus = [12e-9, 33e-9, 21e-9, 15e-9]
        figures = self.run_settle(settle_waveforms(taus, time=stepped_grid()))
        for number, tau in enumerate(taus, start=1):
            self.assertAlmostEqual(figures[f"settling_edge{number}_ns"], tau * LN_1000 * 1e9, delta=0.05)
        self.assertEqual(figures["settling_worst_edge"], 2)

    def test_exit_in_coarse_step_fails(self):
        # 70 ns takes 484 ns into the band, past the fine stretch of 300 ns.
        with self.assertRaises(MeasureError):
            self.run_settle(settle_waveforms([10e-9, 70e-9, 10e-9, 10e-9], time=stepped_grid(after=300e-9)))
        figures = self.run_settle(settle_waveforms([10e-9, 70e-9, 10e-9, 10e-9], time=stepped_grid()))
        self.assertAlmostEqual(figures["settling_edge2_ns"], 70 * LN_1000, delta=0.05)

    def test_reference_window_in_coarse_step_fails(self):
        # The window ends 5 ns before each edge and starts 200 ns earlier.
        with self.assertRaises(MeasureError):
            self.run_settle(settle_waveforms([10e-9] * 4, time=stepped_grid(before=150e-9)))

    def test_dead_output_fails(self):
        columns = settle_waveforms([10e-9] * 4)
        columns["v(vout)"] = [0.9] * len(columns["time"])
        with self.assertRaises(MeasureError):
            self.run_settle(columns)

    def test_output_in_phase_fails(self):
        with self.assertRaises(MeasureError):
            self.run_settle(settle_waveforms([10e-9] * 4, gain=2.0))

    def test_missing_edge_fails(self):
        columns = settle_waveforms([10e-9] * 4)
        stop = round(8e-6 / 0.5e-9)
        columns = {name: values[:stop] for name, values in columns.items()}
        with self.assertRaises(MeasureError):
            self.run_settle(columns)

    def test_missing_column_fails(self):
        columns = settle_waveforms([10e-9] * 4)
        del columns["v(vin_pin)"]
        with self.assertRaises(MeasureError):
            self.run_settle(columns)


# DC BENCHES

class GainTest(Folder):
    def test_end_points(self):
        vin = [0.6493, 1.1507]
        vout = [0.9 - 2.013 * (level - 0.9) + 1e-3 for level in vin]
        write_table(self.folder, "gain", {"v-sweep": [0.65, 1.15], "v(vin_pin)": vin, "v(vout)": vout})
        self.assertAlmostEqual(measure_time.gain(self.folder)["gain"], -2.013, places=9)

        write_table(self.folder, "gain", {"v-sweep": [1.15, 0.65], "v(vin_pin)": vin[::-1], "v(vout)": vout[::-1]})
        self.assertAlmostEqual(measure_time.gain(self.folder)["gain"], -2.013, places=9)

    def test_single_point_fails(self):
        write_table(self.folder, "gain", {"v-sweep": [0.65], "v(vin_pin)": [0.65], "v(vout)": [1.4]})
        with self.assertRaises(MeasureError):
            measure_time.gain(self.folder)

    def test_stuck_input_fails(self):
        write_table(self.folder, "gain", {"v-sweep": [0.65, 1.15], "v(vin_pin)": [0.9, 0.9], "v(vout)": [1.4, 0.4]})
        with self.assertRaises(MeasureError):
            measure_time.gain(self.folder)

    def test_missing_output_fails(self):
        write_table(self.folder, "gain", {"v-sweep": [0.65, 1.15], "v(vin_pin)": [0.65, 1.15]})
        with self.assertRaises(MeasureError):
            measure_time.gain(self.folder)


class OffsetTest(Folder):
    def offset(self, vin, vref, vout):
        write_table(self.folder, "offset", {"v-sweep": [0.9], "v(vin_pin)": [vin], "v(vref_pin)": [vref], "v(vout)": [vout]})
        return measure_time.offset(self.folder)["offset_mv"]

    def test_sign_follows_output(self):
        self.assertAlmostEqual(self.offset(0.9, 0.9, 0.906), 2.0, places=9)
        self.assertAlmostEqual(self.offset(0.9, 0.9, 0.894), -2.0, places=9)

    def test_reference_taken_from_pin(self):
        self.assertAlmostEqual(self.offset(0.9012, 0.9012, 0.9072), 2.0, places=9)

    def test_input_pin_difference(self):
        self.assertAlmostEqual(self.offset(0.9003, 0.9, 0.9), 0.2, places=9)

    def test_missing_file_fails(self):
        with self.assertRaises(MeasureError):
            measure_time.offset(self.folder)


# QUIESCENT CURRENT

class SupplyTest(Folder):
    def columns(self, stop=5.2e-6, vout=0.9):
        time = grid(0, stop, 7e-9)
        board = []
        for now in time:
            if 0.9e-6 < now < 1.1e-6:
                board.append(-5e-3)
            else:
                board.append(-100e-6 - 200e-6 * (now - 2e-6) / 3e-6)
        return {
            "time": time,
            "i(vboard)": board,
            "i(vbias_meter)": [10e-6] * len(time),
            "v(vref_pin)": [0.9] * len(time),
            "v(vout)": [vout] * len(time),
        }

    def test_window_average(self):
        write_table(self.folder, "supply", self.columns())
        figures = measure_time.supply(self.folder)
        self.assertAlmostEqual(figures["idd_ua"], 200, places=6)
        self.assertAlmostEqual(figures["bias_ua"], 10, places=6)
        self.assertAlmostEqual(figures["vdd_pin_ua"], 190, places=6)

    def test_short_run_fails(self):
        write_table(self.folder, "supply", self.columns(stop=4e-6))
        with self.assertRaises(MeasureError):
            measure_time.supply(self.folder)

    def test_dead_amplifier_fails(self):
        write_table(self.folder, "supply", self.columns(vout=0.02))
        with self.assertRaises(MeasureError):
            measure_time.supply(self.folder)


# SAMPLED FUNCTION

FIRST_PERIOD = 15e-6
PERIOD = 1e-6
STAIRCASE = [0.65, 0.775, 0.9, 1.025, 1.15, 1.025, 0.9, 0.775, 0.65]


def function_waveforms(errors, levels=STAIRCASE):
    """SAR clocks as in the deck, and a capacitor that holds the ideal output plus a known error."""
    time = grid(14e-6, FIRST_PERIOD + len(levels) * PERIOD, 1e-9)
    columns = {name: [] for name in ("time", "v(vin_pin)", "v(vref_pin)", "v(sample)", "v(track)", "v(reset)")}
    for now in time:
        period = min(max(math.floor((now - FIRST_PERIOD) / PERIOD), -1), len(levels) - 1)
        start = FIRST_PERIOD + period * PERIOD
        since = now - start

        level = 0.9 if period < 0 else levels[period]
        previous = 0.9 if period < 1 else levels[period - 1]
        vin = ramp(since, 0, 1e-9, previous, level) if period >= 0 else 0.9
        vref = 0.9 + 2e3 * (now - FIRST_PERIOD)  # 2 mV/us, so the sampling instant matters
        if period < 0:
            track = 0.0
        elif since < 300e-9:
            track = ramp(since, 0, 1e-9, 0, 1.8)
        else:
            track = ramp(since, 300e-9, 1e-9, 1.8, 0)
        if since >= 900e-9:
            reset = ramp(since, 900e-9, 1e-9, 1.8, 0)
        elif period < 0:
            reset = 1.8
        else:
            reset = ramp(since, 500e-9, 1e-9, 0, 1.8)

        if period < 0 or since > 900e-9:
            sample = 0.9
        else:
            opened = min(since, 300.5e-9)
            vref_then = 0.9 + 2e3 * (start + opened - FIRST_PERIOD)
            target = vref_then - 2 * (level - vref_then) + errors[period]
            sample = target + (0.9 - target) * math.exp(-opened / 5e-9)
            if since > 500e-9:
                sample = 0.9 + (sample - 0.9) * math.exp(-(since - 500e-9) / 5e-9)
        for name, value in zip(columns, (now, vin, vref, sample, track, reset)):
            columns[name].append(value)
    return columns


class FunctionTest(Folder):
    ERRORS = [1.5e-3, -3.0e-3, 0.5e-3, 7.25e-3, -2.0e-3, 0.0, 4.0e-3, -6.5e-3, 1.0e-3]

    def run_function(self, columns):
        write_table(self.folder, "function", columns)
        return measure_time.function(self.folder)

    def test_known_errors(self):
        figures = self.run_function(function_waveforms(self.ERRORS))
        self.assertEqual(figures["samples"], 9)
        self.assertAlmostEqual(figures["error_mv"], 7.25, delta=1e-6)
        for number, error in enumerate(self.ERRORS, start=1):
            self.assertAlmostEqual(figures[f"error_sample{number}_mv"], error * 1e3, delta=1e-6)

    def test_worst_in_either_order(self):
        forward = self.run_function(function_waveforms(self.ERRORS))
        backward = self.run_function(function_waveforms(self.ERRORS[::-1]))
        self.assertAlmostEqual(forward["error_mv"], backward["error_mv"], delta=1e-9)
        self.assertAlmostEqual(backward["error_sample9_mv"], 1.5, delta=1e-6)

    def test_negative_worst(self):
        errors = [0.001, -0.009, 0.002, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0]
        figures = self.run_function(function_waveforms(errors))
        self.assertAlmostEqual(figures["error_mv"], 9.0, delta=1e-6)

    def test_too_few_samples_fails(self):
        with self.assertRaises(MeasureError):
            self.run_function(function_waveforms([0.0] * 4, levels=[0.65, 0.9, 1.15, 0.9]))

    def test_narrow_staircase_fails(self):
        with self.assertRaises(MeasureError):
            self.run_function(function_waveforms([0.0] * 5, levels=[0.8, 0.85, 0.9, 0.95, 1.0]))

    def test_no_reset_after_sample_fails(self):
        columns = function_waveforms(self.ERRORS)
        stop = round((23.4e-6 - 14e-6) / 1e-9)
        columns = {name: values[:stop] for name, values in columns.items()}
        with self.assertRaises(MeasureError):
            self.run_function(columns)

    def test_stopped_clock_fails(self):
        columns = function_waveforms(self.ERRORS)
        columns["v(reset)"] = [1.8] * len(columns["time"])
        with self.assertRaises(MeasureError):
            self.run_function(columns)


# POWER-DOWN AND WAKE-UP

PD_FALL = 20e-6
LN_WAKE = math.log(0.75 / BAND)  # the output moves 0.75 V on wake-up
WAKE_COLUMNS = ("time", "i(vpin_meter)", "i(vbias_meter)", "v(pd)", "v(vin_pin)", "v(vref_pin)", "v(vout)")


def wake_grid(stop, coarse=20e-9, fine=1e-9, fine_stop=26e-6):
    """Coarse steps while nothing moves, fine ones around the wake-up."""
    time = grid(0, 19.9e-6, coarse)[:-1] + grid(19.9e-6, fine_stop, fine)[:-1] + grid(fine_stop, 30e-6, coarse)
    return [now for now in time if now <= stop]


def wake_waveforms(vin, current, tau, delay=0.0, edge_time=1e-9, fall=PD_FALL, stop=30e-6, rising=False, steps=()):
    """Supply ramp with PD high, a known current asleep, and a first-order wake-up from the PD 50 % point."""
    final = 0.9 - 2 * (vin - 0.9)
    middle = fall + edge_time / 2
    columns = {name: [] for name in WAKE_COLUMNS}
    for now in wake_grid(stop, *steps):
        supply = ramp(now, 0, 1e-6, 0, 1.8)
        if rising:
            pd = ramp(now, fall, edge_time, 0, supply)
        else:
            pd = ramp(now, fall, edge_time, supply, 0)

        if now < 5e-6:
            pin = 50e-9
        elif now < middle:
            pin = current
        else:
            pin = 170e-6

        since = now - middle
        if since <= delay:
            vout = vin
        else:
            vout = final + (vin - final) * math.exp(-(since - delay) / tau)
        for name, value in zip(WAKE_COLUMNS, (now, pin, 10e-6, pd, vin, 0.9, vout)):
            columns[name].append(value)
    return columns


class PowerdownTest(Folder):
    def run_powerdown(self, high, low):
        write_table(self.folder, "powerdown_1v4", high)
        write_table(self.folder, "powerdown_0v4", low)
        return measure_time.powerdown(self.folder)

    def test_known_wakeup_and_current(self):
        figures = self.run_powerdown(
            wake_waveforms(0.65, 1.5e-9, 300e-9, delay=400e-9),
            wake_waveforms(1.15, 2.5e-9, 200e-9, delay=300e-9),
        )
        slow = 400 + 300 * LN_WAKE
        fast = 300 + 200 * LN_WAKE
        self.assertAlmostEqual(figures["wakeup_ns_1v4"], slow, delta=0.2)
        self.assertAlmostEqual(figures["wakeup_ns_0v4"], fast, delta=0.2)
        self.assertAlmostEqual(figures["wakeup_ns"], slow, delta=0.2)
        self.assertAlmostEqual(figures["idd_pd_ua_1v4"], 1.5e-3, delta=1e-9)
        self.assertAlmostEqual(figures["idd_pd_ua_0v4"], 2.5e-3, delta=1e-9)
        self.assertAlmostEqual(figures["idd_pd_ua"], 2.5e-3, delta=1e-9)
        self.assertAlmostEqual(figures["ibias_pd_ua"], 10, delta=1e-9)

    def test_worst_in_either_order(self):
        figures = self.run_powerdown(
            wake_waveforms(0.65, 2.5e-9, 200e-9, delay=300e-9),
            wake_waveforms(1.15, 1.5e-9, 300e-9, delay=400e-9),
        )
        slow = 400 + 300 * LN_WAKE
        self.assertAlmostEqual(figures["wakeup_ns_0v4"], slow, delta=0.2)
        self.assertAlmostEqual(figures["wakeup_ns"], slow, delta=0.2)
        self.assertAlmostEqual(figures["idd_pd_ua_1v4"], 2.5e-3, delta=1e-9)
        self.assertAlmostEqual(figures["idd_pd_ua"], 2.5e-3, delta=1e-9)

    def test_bench_time_steps(self):
        # The bench steps 600 ns outside 19.9 to 25 us and 0.5 ns inside.
        steps = (600e-9, 0.5e-9, 25e-6)
        figures = self.run_powerdown(
            wake_waveforms(0.65, 1.5e-9, 300e-9, delay=400e-9, steps=steps),
            wake_waveforms(1.15, 2.5e-9, 200e-9, delay=300e-9, steps=steps),
        )
        self.assertAlmostEqual(figures["wakeup_ns"], 400 + 300 * LN_WAKE, delta=0.2)
        self.assertAlmostEqual(figures["wakeup_ns_0v4"], 300 + 200 * LN_WAKE, delta=0.2)
        self.assertAlmostEqual(figures["idd_pd_ua"], 2.5e-3, delta=1e-9)
        self.assertAlmostEqual(figures["idd_pd_ua_1v4"], 1.5e-3, delta=1e-9)

    def test_timed_from_pd_midpoint(self):
        # A 10 ns PD edge puts its 50 % point 5 ns after its start.
        figures = self.run_powerdown(
            wake_waveforms(0.65, 1e-9, 250e-9, edge_time=10e-9),
            wake_waveforms(1.15, 1e-9, 250e-9, edge_time=10e-9),
        )
        self.assertAlmostEqual(figures["wakeup_ns"], 250 * LN_WAKE, delta=0.2)

    def test_rising_pd_edge_fails(self):
        with self.assertRaises(MeasureError):
            self.run_powerdown(
                wake_waveforms(0.65, 1e-9, 250e-9, rising=True),
                wake_waveforms(1.15, 1e-9, 250e-9, rising=True),
            )

    def test_pd_edge_inside_window_fails(self):
        with self.assertRaises(MeasureError):
            self.run_powerdown(
                wake_waveforms(0.65, 1e-9, 250e-9, fall=15e-6),
                wake_waveforms(1.15, 1e-9, 250e-9, fall=15e-6),
            )

    def test_output_never_asleep_fails(self):
        awake = wake_waveforms(0.65, 1e-9, 250e-9)
        awake["v(vout)"] = [1.4] * len(awake["time"])
        with self.assertRaises(MeasureError):
            self.run_powerdown(awake, wake_waveforms(1.15, 1e-9, 250e-9))

    def test_output_never_awake_fails(self):
        asleep = wake_waveforms(1.15, 1e-9, 250e-9)
        asleep["v(vout)"] = [1.15] * len(asleep["time"])
        with self.assertRaises(MeasureError):
            self.run_powerdown(wake_waveforms(0.65, 1e-9, 250e-9), asleep)

    def test_slow_output_fails(self):
        # 2 us takes 14.6 us into the band, past the end of the run.
        with self.assertRaises(MeasureError):
            self.run_powerdown(wake_waveforms(0.65, 1e-9, 2e-6), wake_waveforms(1.15, 1e-9, 250e-9))

    def test_window_outside_data_fails(self):
        with self.assertRaises(MeasureError):
            self.run_powerdown(
                wake_waveforms(0.65, 1e-9, 250e-9, fall=16e-6, stop=18e-6),
                wake_waveforms(1.15, 1e-9, 250e-9, fall=16e-6, stop=18e-6),
            )

    def test_missing_table_fails(self):
        write_table(self.folder, "powerdown_1v4", wake_waveforms(0.65, 1e-9, 250e-9))
        with self.assertRaises(MeasureError):
            measure_time.powerdown(self.folder)

    def test_missing_column_fails(self):
        columns = wake_waveforms(1.15, 1e-9, 250e-9)
        del columns["i(vpin_meter)"]
        with self.assertRaises(MeasureError):
            self.run_powerdown(wake_waveforms(0.65, 1e-9, 250e-9), columns)

    def test_garbled_table_exits_nonzero(self):
        write_table(self.folder, "powerdown_1v4", wake_waveforms(0.65, 1e-9, 250e-9))
        shutil.copy(ROOT / "tests" / "cases" / "powerdown_garbled.txt", Path(self.folder) / "powerdown_0v4.txt")
        self.assert_script_fails("powerdown", "powerdown_0v4.txt:4:")


# OVERLOAD RECOVERY

OVERLOAD_STARTS = [1e-6, 7e-6, 13e-6, 19e-6]  # into a clip, back, into the other clip, back
OVERLOAD_STOP = 25e-6
CLIPPED = {"high": 1.795, "low": 0.035}  # V, output at each rail
DRIVES = {"high": 2.25e-3, "low": 1.7985}  # V, input pin that clips the output there
REFERENCE = 0.9008


def overload_grid(starts, stop, coarse=500e-9, fine=0.5e-9):
    """Fine steps where the deck keeps them, coarse ones elsewhere, and a point at each corner of the input."""
    ends = [starts[2], stop]
    spans = [(start - 100e-9, start + 2.1e-6) for start in starts[1::2]]
    spans += [(end - 1.3e-6, end) for end in ends]
    time = set(grid(0, stop, coarse))
    for begin, end in spans:
        time.update(grid(begin, min(end, stop), fine))
    time.update(start + offset for start in starts for offset in (0, 1e-9))
    # Rounded, so that two points of different grids at one time are one row.
    return sorted({round(now, 13) for now in time if now <= stop})


def overload_waveforms(taus, order=("high", "low"), clipped=CLIPPED, drives=DRIVES, reference=REFERENCE,
                       starts=OVERLOAD_STARTS, stop=OVERLOAD_STOP, tails=None):
    """Input to one rail and back, then to the other, and an output that returns by a first-order tail."""
    tails = tails or {}
    time = overload_grid(starts, stop)
    levels = [0.9, drives[order[0]], 0.9, drives[order[1]], 0.9]
    middles = [start + 0.5e-9 for start in starts]
    columns = {"time": time, "v(vin_pin)": [], "v(vdd_pin)": [], "v(vout)": []}
    for now in time:
        level = levels[0]
        for number, start in enumerate(starts):
            level = ramp(now, start, 1e-9, level, levels[number + 1])

        value = reference
        for number, middle in enumerate(middles):
            if now <= middle:
                break
            since = now - middle
            clip = order[number // 2]
            if number % 2 == 0:
                value = clipped[clip] + (reference - clipped[clip]) * math.exp(-since / 10e-9)
            else:
                value = reference + (clipped[clip] - reference) * math.exp(-since / taus[clip])
                if clip in tails:
                    value += tails[clip](since)
        columns["v(vin_pin)"].append(level)
        columns["v(vdd_pin)"].append(1.7995)
        columns["v(vout)"].append(value)
    return columns


def first_order_recovery(clip, tau):
    return tau * math.log(abs(CLIPPED[clip] - REFERENCE) / BAND) * 1e9


class OverloadTest(Folder):
    def run_overload(self, columns):
        write_table(self.folder, "overload", columns)
        return measure_time.overload(self.folder)

    def assert_fails(self, columns, words):
        with self.assertRaises(MeasureError) as caught:
            self.run_overload(columns)
        self.assertIn(words, str(caught.exception))

    def test_known_tails(self):
        figures = self.run_overload(overload_waveforms({"high": 100e-9, "low": 150e-9}))
        self.assertAlmostEqual(figures["recovery_high_clip_ns"], first_order_recovery("high", 100e-9), delta=0.1)
        self.assertAlmostEqual(figures["recovery_low_clip_ns"], first_order_recovery("low", 150e-9), delta=0.1)
        self.assertAlmostEqual(figures["recovery_ns"], first_order_recovery("low", 150e-9), delta=0.1)
        self.assertAlmostEqual(figures["vout_clip_high_v"], 1.795, delta=1e-6)
        self.assertAlmostEqual(figures["vout_clip_low_v"], 0.035, delta=1e-6)
        self.assertAlmostEqual(figures["reference_drift_high_clip_mv"], 0.0, delta=1e-6)
        self.assertAlmostEqual(figures["reference_drift_low_clip_mv"], 0.0, delta=1e-6)

    def test_worst_in_either_order(self):
        for order in (("high", "low"), ("low", "high")):
            for slow, fast in (("high", "low"), ("low", "high")):
                with self.subTest(order=order, slow=slow):
                    figures = self.run_overload(overload_waveforms({slow: 160e-9, fast: 60e-9}, order=order))
                    slower = first_order_recovery(slow, 160e-9)
                    self.assertAlmostEqual(figures[f"recovery_{slow}_clip_ns"], slower, delta=0.1)
                    self.assertAlmostEqual(figures[f"recovery_{fast}_clip_ns"], first_order_recovery(fast, 60e-9), delta=0.1)
                    self.assertAlmostEqual(figures["recovery_ns"], slower, delta=0.1)
                    self.assertAlmostEqual(figures["vout_clip_high_v"], 1.795, delta=1e-6)
                    self.assertAlmostEqual(figures["vout_clip_low_v"], 0.035, delta=1e-6)

    def test_slow_tail_timed_to_its_end(self):
        # 3 mV left at 200 ns, then a 510 ns time constant: 200 + 510 ln 6 ns.
        def tail(since):
            if since < 200e-9:
                return 3e-3
            return 3e-3 * math.exp(-(since - 200e-9) / 510e-9)

        figures = self.run_overload(overload_waveforms({"high": 20e-9, "low": 10e-9}, tails={"low": tail}))
        self.assertAlmostEqual(figures["recovery_low_clip_ns"], 200 + 510 * math.log(6), delta=0.1)
        self.assertAlmostEqual(figures["recovery_ns"], 200 + 510 * math.log(6), delta=0.1)
        self.assertLess(abs(figures["reference_drift_low_clip_mv"]), 1e-3)

    def test_unsettled_reference_fails(self):
        # A 5 mV tail of 1.5 us enters the band after 3.5 us, but still moves
        # 0.09 mV between the two windows at the end of the 6 us hold.
        def tail(since):
            return 5e-3 * math.exp(-since / 1.5e-6)

        for clip in ("high", "low"):
            with self.subTest(clip=clip):
                columns = overload_waveforms({"high": 50e-9, "low": 50e-9}, tails={clip: tail})
                self.assert_fails(columns, f"after the {clip} clip, so its reference is not settled")

    def test_exit_in_the_coarse_step_fails(self):
        # 3 mV held until 2.4 us leaves the band where the deck steps by up to 500 ns.
        def tail(since):
            return 3e-3 if since < 2.4e-6 else 3e-3 * math.exp(-(since - 2.4e-6) / 20e-9)

        for clip in ("high", "low"):
            with self.subTest(clip=clip):
                columns = overload_waveforms({"high": 20e-9, "low": 20e-9}, tails={clip: tail})
                self.assert_fails(columns, "where the data step is")

    def test_coarse_reference_window_fails(self):
        columns = overload_waveforms({"high": 20e-9, "low": 20e-9})
        keep = [index for index, now in enumerate(columns["time"])
                if not OVERLOAD_STOP - 1.3e-6 < now < OVERLOAD_STOP or round(now / 500e-9, 6).is_integer()]
        columns = {name: [values[index] for index in keep] for name, values in columns.items()}
        self.assert_fails(columns, "ns step in the window ending at")

    def test_input_short_of_rail_fails(self):
        for clip, drive in (("high", 0.3), ("low", 1.5)):
            with self.subTest(clip=clip):
                columns = overload_waveforms({"high": 50e-9, "low": 50e-9}, drives={**DRIVES, clip: drive})
                self.assert_fails(columns, "neither VSS nor VDD")

    def test_low_clip_held_up_by_the_feedback_current_counts(self):
        figures = self.run_overload(overload_waveforms({"high": 50e-9, "low": 80e-9}, clipped={**CLIPPED, "low": 0.28}))
        self.assertAlmostEqual(figures["vout_clip_low_v"], 0.28, delta=1e-6)
        known = 80e-9 * math.log(abs(0.28 - REFERENCE) / BAND) * 1e9
        self.assertAlmostEqual(figures["recovery_low_clip_ns"], known, delta=0.1)

    def test_output_not_clipped_fails(self):
        for clip, level in (("high", 1.4), ("low", 0.4), ("high", 1.44), ("low", 0.36)):
            with self.subTest(clip=clip):
                columns = overload_waveforms({"high": 50e-9, "low": 50e-9}, clipped={**CLIPPED, clip: level})
                self.assert_fails(columns, "not clipped")

    def test_output_not_returned_fails(self):
        self.assert_fails(overload_waveforms({"high": 50e-9, "low": 50e-9}, reference=1.0), "not to mid-scale")

    def test_same_rail_twice_fails(self):
        self.assert_fails(overload_waveforms({"low": 50e-9}, order=("low", "low")), "clips low twice")

    def test_missing_edge_fails(self):
        columns = overload_waveforms({"high": 50e-9, "low": 50e-9})
        stop = bisect.bisect_left(columns["time"], 18e-6)
        columns = {name: values[:stop] for name, values in columns.items()}
        self.assert_fails(columns, "3 input edges, expected 4")

    def test_short_hold_fails(self):
        # One clipped hold and one returned hold of 4.5 us.
        for starts in ([1e-6, 5.5e-6, 11.5e-6, 17.5e-6], [1e-6, 7e-6, 11.5e-6, 17.5e-6]):
            with self.subTest(starts=starts):
                columns = overload_waveforms({"high": 50e-9, "low": 50e-9}, starts=starts, stop=23.5e-6)
                self.assert_fails(columns, "is shorter than 5 us")

    def test_missing_table_fails(self):
        with self.assertRaises(MeasureError):
            measure_time.overload(self.folder)

    def test_missing_column_fails(self):
        columns = overload_waveforms({"high": 50e-9, "low": 50e-9})
        del columns["v(vdd_pin)"]
        self.assert_fails(columns, "no column v(vdd_pin)")

    def test_garbled_table_exits_nonzero(self):
        shutil.copy(ROOT / "tests" / "cases" / "overload_garbled.txt", Path(self.folder) / "overload.txt")
        with self.assertRaises(MeasureError):
            measure_time.overload(self.folder)
        self.assert_script_fails("overload", "overload.txt:4:")


# MODE CHANGE

MODE_STARTS = [1e-6, 7.5e-6]  # LP edges, 1 ns each
MODE_STOP = 14e-6
HELD = {  # V, output held in each mode at each level
    "0v4": {"full": 0.4027, "low": 0.4036},
    "1v4": {"full": 1.3978, "low": 1.3976},
}


def mode_grid(starts, stop, coarse=280e-9, fine=0.5e-9):
    """Fine steps where the deck keeps them, coarse ones elsewhere, and a point at each corner of LP."""
    spans = [(start - 100e-9, start + 2.5e-6) for start in starts]
    spans += [(end - 1.3e-6, end) for end in starts[1:] + [stop]]
    time = set(grid(0, stop, coarse))
    for begin, end in spans:
        time.update(grid(begin, min(end, stop), fine))
    time.update(start + offset for start in starts for offset in (0, 1e-9))
    return sorted({round(now, 13) for now in time if now <= stop})


def kick(size, tau, delay=5e-9):
    """Output off its new value by size from the LP 50 % point, held for delay, then a first-order decay."""
    def shape(since):
        if since <= delay:
            return size
        return size * math.exp(-(since - delay) / tau)
    return shape


def kick_recovery(size, tau, delay=5e-9):
    return (delay + tau * math.log(abs(size) / BAND)) * 1e9


def mode_waveforms(level, shapes, order=("rise", "fall"), starts=MODE_STARTS, stop=MODE_STOP, held=HELD,
                   time=None):
    """LP toggled twice through the deck's edges, and an output shaped after each 50 % point."""
    time = time or mode_grid(starts, stop)
    high = {"rise": 1.8, "fall": 0.0}
    levels = [1.8 - high[order[0]]] + [high[edge] for edge in order]
    modes = ["low" if lp > 0.9 else "full" for lp in levels]
    middles = [start + 0.5e-9 for start in starts]
    columns = {"time": time, "v(lp)": [], "v(vout)": []}
    for now in time:
        lp = levels[0]
        for number, start in enumerate(starts):
            lp = ramp(now, start, 1e-9, lp, levels[number + 1])

        value = held[level][modes[0]]
        for number, middle in enumerate(middles):
            if now <= middle:
                break
            value = held[level][modes[number + 1]] + shapes[order[number]](now - middle)
        columns["v(lp)"].append(lp)
        columns["v(vout)"].append(value)
    return columns


class ModeChangeTest(Folder):
    SHAPES = {
        "0v4": {"rise": kick(23e-3, 150e-9), "fall": kick(-19e-3, 100e-9)},
        "1v4": {"rise": kick(21e-3, 120e-9, delay=40e-9), "fall": kick(-32e-3, 80e-9)},
    }

    def run_modechange(self, low, high):
        write_table(self.folder, "modechange_0v4", low)
        write_table(self.folder, "modechange_1v4", high)
        return measure_time.modechange(self.folder)

    def assert_fails(self, low, high, words):
        with self.assertRaises(MeasureError) as caught:
            self.run_modechange(low, high)
        self.assertIn(words, str(caught.exception))

    def known(self, **options):
        return [mode_waveforms(level, self.SHAPES[level], **options) for level in ("0v4", "1v4")]

    def test_known_tails(self):
        figures = self.run_modechange(*self.known())
        self.assertAlmostEqual(figures["recovery_rise_0v4_ns"], kick_recovery(23e-3, 150e-9), delta=0.1)
        self.assertAlmostEqual(figures["recovery_fall_0v4_ns"], kick_recovery(19e-3, 100e-9), delta=0.1)
        self.assertAlmostEqual(figures["recovery_rise_1v4_ns"], kick_recovery(21e-3, 120e-9, 40e-9), delta=0.1)
        self.assertAlmostEqual(figures["recovery_fall_1v4_ns"], kick_recovery(32e-3, 80e-9), delta=0.1)
        self.assertAlmostEqual(figures["recovery_ns"], kick_recovery(23e-3, 150e-9), delta=0.1)
        self.assertAlmostEqual(figures["excursion_rise_0v4_mv"], 23, delta=1e-6)
        self.assertAlmostEqual(figures["excursion_fall_0v4_mv"], -19, delta=1e-6)
        self.assertAlmostEqual(figures["excursion_rise_1v4_mv"], 21, delta=1e-6)
        self.assertAlmostEqual(figures["excursion_fall_1v4_mv"], -32, delta=1e-6)
        self.assertAlmostEqual(figures["excursion_mv"], 32, delta=1e-6)

    def test_lp_falling_first(self):
        # The deck at lp = 1 starts in the low-power mode.
        figures = self.run_modechange(*self.known(order=("fall", "rise")))
        self.assertAlmostEqual(figures["recovery_rise_0v4_ns"], kick_recovery(23e-3, 150e-9), delta=0.1)
        self.assertAlmostEqual(figures["recovery_fall_1v4_ns"], kick_recovery(32e-3, 80e-9), delta=0.1)
        self.assertAlmostEqual(figures["excursion_fall_0v4_mv"], -19, delta=1e-6)
        self.assertAlmostEqual(figures["excursion_rise_1v4_mv"], 21, delta=1e-6)

    def test_worst_in_either_order(self):
        cases = [(edge, level) for level in ("0v4", "1v4") for edge in ("rise", "fall")]
        for order in (("rise", "fall"), ("fall", "rise")):
            for slow, wide in zip(cases, cases[1:] + cases[:1]):
                with self.subTest(order=order, slow=slow, wide=wide):
                    shapes = {level: {} for level in ("0v4", "1v4")}
                    for edge, level in cases:
                        size = 40e-3 if (edge, level) == wide else 10e-3
                        tau = 300e-9 if (edge, level) == slow else 60e-9
                        shapes[level][edge] = kick(size if edge == "rise" else -size, tau)
                    figures = self.run_modechange(*[mode_waveforms(level, shapes[level], order=order)
                                                    for level in ("0v4", "1v4")])
                    slower = kick_recovery(10e-3, 300e-9)
                    self.assertAlmostEqual(figures["recovery_ns"], slower, delta=0.1)
                    self.assertAlmostEqual(figures[f"recovery_{slow[0]}_{slow[1]}_ns"], slower, delta=0.1)
                    self.assertAlmostEqual(figures["excursion_mv"], 40, delta=1e-6)
                    for edge, level in cases:
                        if (edge, level) != slow:
                            expected = kick_recovery(40e-3 if (edge, level) == wide else 10e-3, 60e-9)
                            self.assertAlmostEqual(figures[f"recovery_{edge}_{level}_ns"], expected, delta=0.1)

    def test_slow_tail_timed_to_its_end(self):
        # A fast kick of 20 mV, and a tail of the other sign that starts at
        # 5 mV with 300 ns, as from VCB: out of the band until 300 ln 10 ns.
        def shape(since):
            return 20e-3 * math.exp(-since / 20e-9) - 5e-3 * math.exp(-since / 300e-9)

        shapes = {**self.SHAPES["0v4"], "fall": shape}
        figures = self.run_modechange(mode_waveforms("0v4", shapes), mode_waveforms("1v4", self.SHAPES["1v4"]))
        self.assertAlmostEqual(figures["recovery_fall_0v4_ns"], 300 * math.log(10), delta=0.1)
        self.assertAlmostEqual(figures["recovery_ns"], 300 * math.log(10), delta=0.1)
        # The first point after the 50 % point is the corner of LP, 0.5 ns later.
        self.assertAlmostEqual(figures["excursion_fall_0v4_mv"], shape(0.5e-9) * 1e3, delta=1e-6)

    def test_unsettled_reference_fails(self):
        # 5 mV with 1.5 us still moves 0.067 mV between the two windows at
        # the end of the 6.5 us hold.
        for edge, level in (("rise", "0v4"), ("fall", "0v4"), ("rise", "1v4"), ("fall", "1v4")):
            with self.subTest(edge=edge, level=level):
                shapes = {name: dict(value) for name, value in self.SHAPES.items()}
                shapes[level][edge] = kick(5e-3, 1.5e-6)
                columns = [mode_waveforms(name, shapes[name]) for name in ("0v4", "1v4")]
                self.assert_fails(*columns, f"after the LP {edge}, so its reference is not settled")

    def test_exit_in_the_coarse_step_fails(self):
        # 3 mV held until 2.8 us leaves the band where the deck steps by up to 280 ns.
        for edge in ("rise", "fall"):
            with self.subTest(edge=edge):
                shapes = {**self.SHAPES["1v4"], edge: kick(3e-3, 20e-9, delay=2.8e-6)}
                columns = self.known()[0], mode_waveforms("1v4", shapes)
                self.assert_fails(*columns, "and the data step is")

    def test_coarse_reference_window_fails(self):
        low, high = self.known()
        keep = [index for index, now in enumerate(high["time"])
                if not MODE_STOP - 1.3e-6 < now < MODE_STOP or round(now / 280e-9, 6).is_integer()]
        high = {name: [values[index] for index in keep] for name, values in high.items()}
        self.assert_fails(low, high, "ns step in the window ending at")

    def test_levels_swapped_fails(self):
        low, high = self.known()
        self.assert_fails(high, low, "not 0.4 V")

    def test_short_hold_fails(self):
        for starts, stop in (([1e-6, 6.5e-6], 13e-6), ([1e-6, 7.5e-6], 13e-6)):
            with self.subTest(starts=starts):
                columns = self.known(starts=starts, stop=stop)
                self.assert_fails(*columns, "less than 6 us")

    def test_missing_edge_fails(self):
        low, high = self.known()
        stop = bisect.bisect_left(high["time"], 7e-6)
        high = {name: values[:stop] for name, values in high.items()}
        self.assert_fails(low, high, "0 fall edges of LP, expected 1")

    def test_lp_stuck_fails(self):
        low, high = self.known()
        low["v(lp)"] = [0.0] * len(low["time"])
        self.assert_fails(low, high, "LP never switches")

    def test_missing_table_fails(self):
        write_table(self.folder, "modechange_1v4", self.known()[1])
        with self.assertRaises(MeasureError):
            measure_time.modechange(self.folder)
        self.assert_script_fails("modechange", "modechange_0v4.txt")

    def test_missing_column_fails(self):
        low, high = self.known()
        del high["v(lp)"]
        self.assert_fails(low, high, "no column v(lp)")

    def test_garbled_table_exits_nonzero(self):
        write_table(self.folder, "modechange_0v4", self.known()[0])
        shutil.copy(ROOT / "tests" / "cases" / "modechange_garbled.txt", Path(self.folder) / "modechange_1v4.txt")
        with self.assertRaises(MeasureError):
            measure_time.modechange(self.folder)
        self.assert_script_fails("modechange", "modechange_1v4.txt:4:")


# COMMAND LINE

class CommandTest(Folder):
    def run_script(self, *arguments):
        return run_measure(*arguments)

    def test_prints_figures(self):
        write_table(self.folder, "gain", {"v-sweep": [0.65, 1.15], "v(vin_pin)": [0.65, 1.15], "v(vout)": [1.4, 0.4]})
        result = self.run_script("gain", self.folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout.strip(), "gain = -2")

    def test_missing_table_exits_nonzero(self):
        result = self.run_script("settle", self.folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")

    def test_garbled_table_exits_nonzero(self):
        with open(Path(self.folder) / "function.txt", "w") as handle:
            handle.write(" time v(vin_pin) v(vref_pin) v(sample) v(track) v(reset)\n")
            handle.write(" 0.0 0.9 0.9 0.9 0.0\n")
            handle.write(" 1e-9 0.9 0.9 nan 0.0 1.8\n")
        result = self.run_script("function", self.folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")

    def test_truncated_table_exits_nonzero(self):
        with open(Path(self.folder) / "supply.txt", "w") as handle:
            handle.write(" time i(vboard) i(vbias_meter) v(vref_pin) v(vout)\n")
        result = self.run_script("supply", self.folder)
        self.assertNotEqual(result.returncode, 0)

    def test_unknown_bench_exits_nonzero(self):
        result = self.run_script("noise", self.folder)
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
