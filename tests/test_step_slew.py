import contextlib
import io
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "bench"))

import step_slew  # noqa: E402
from waveform import MeasureError  # noqa: E402

# input edges of the settle deck, as (time, level after)
EDGES = ((1e-6, 0.65), (3.5e-6, 0.9), (6e-6, 1.15), (8.5e-6, 0.9))
DELAY = 10e-9  # from the input edge to the start of the output ramp


def waveform(rates, levels=None, count=len(EDGES)):
    """Rows of a settle table: the input steps in 1 ns, the output ramps at each edge's rate in V/s."""
    rows = []
    for index in range(11001):
        time = index * 1e-9
        vin, vout = 0.9, 0.9
        for (edge, level), rate in zip(EDGES[:count], rates):
            if time < edge:
                break
            start = vout
            vin = level
            target = 0.9 - 2 * (level - 0.9) if levels is None else levels[EDGES.index((edge, level))]
            ramp = rate * max(time - edge - DELAY, 0.0)
            vout = min(target, start + ramp) if target > start else max(target, start - ramp)
        rows.append(f"{time:.12e} {vin:.12e} {vout:.12e}")
    return "time v(vin_pin) v(vout)\n" + "\n".join(rows) + "\n"


def folder_with(text):
    folder = Path(tempfile.mkdtemp())
    (folder / "settle.txt").write_text(text)
    return folder


class Rates(unittest.TestCase):
    def test_rate_of_each_edge(self):
        rates = step_slew.edge_rates(folder_with(waveform((20e6, 10e6, 8e6, 16e6))))
        expected = {1: (0.9, 1.4, 20e6), 2: (1.4, 0.9, 10e6), 3: (0.9, 0.4, 8e6), 4: (0.4, 0.9, 16e6)}
        for number, (before, after, rate) in expected.items():
            with self.subTest(edge=number):
                self.assertAlmostEqual(rates[number][0], before, places=6)
                self.assertAlmostEqual(rates[number][1], after, places=6)
                self.assertAlmostEqual(rates[number][2] / rate, 1, delta=1e-3)

    def test_rates_follow_their_edges_in_the_other_order(self):
        rates = step_slew.edge_rates(folder_with(waveform((8e6, 16e6, 20e6, 10e6))))
        self.assertEqual([round(rates[number][2] / 1e6, 3) for number in range(1, 5)], [8.0, 16.0, 20.0, 10.0])

    def test_figures_are_printed_in_v_per_us(self):
        output = io.StringIO()
        with contextlib.redirect_stdout(output):
            status = step_slew.main([str(folder_with(waveform((20e6, 10e6, 8e6, 16e6))))])
        self.assertEqual(status, 0)
        self.assertIn("slew_edge3_v_us = 8", output.getvalue().splitlines())

    def test_missing_or_garbled_record_fails(self):
        with self.assertRaises(MeasureError):
            step_slew.edge_rates(Path(tempfile.mkdtemp()))
        garbled = waveform((20e6, 10e6, 8e6, 16e6)).replace("\n5.0", "\n5.x", 1)
        with self.assertRaises(MeasureError):
            step_slew.edge_rates(folder_with(garbled))
        with contextlib.redirect_stderr(io.StringIO()):
            self.assertEqual(step_slew.main([str(folder_with(garbled))]), 1)

    def test_coarse_data_at_a_crossing_fails(self):
        lines = waveform((20e6, 10e6, 8e6, 16e6)).splitlines()
        # drop the points of the second edge's ramp, 3.51 to 3.56 us
        kept = [line for line in lines[1:] if not 3.505e-6 < float(line.split()[0]) < 3.565e-6]
        with self.assertRaisesRegex(MeasureError, "edge 2 .* coarse"):
            step_slew.edge_rates(folder_with("\n".join(lines[:1] + kept) + "\n"))

    def test_three_edges_fail(self):
        with self.assertRaisesRegex(MeasureError, "3 input edges"):
            step_slew.edge_rates(folder_with(waveform((20e6, 10e6, 8e6), count=3)))

    def test_output_that_does_not_step_fails(self):
        held = waveform((20e6, 10e6, 8e6, 16e6), levels=(1.4, 1.4, 0.4, 0.9))
        with self.assertRaisesRegex(MeasureError, "edge 2 .* not the -0.5 V"):
            step_slew.edge_rates(folder_with(held))

    def test_step_that_has_not_ended_by_the_next_edge_fails(self):
        slow = waveform((20e6, 10e6, 0.15e6, 16e6))
        with self.assertRaisesRegex(MeasureError, "edge 3 .* not the -0.5 V"):
            step_slew.edge_rates(folder_with(slow))


if __name__ == "__main__":
    unittest.main()
