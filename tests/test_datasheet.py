import json
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet  # noqa: E402
from datasheet import DatasheetError  # noqa: E402


def run(spec, bench, folder, text, log="post.log"):
    path = spec / bench / folder
    path.mkdir(parents=True, exist_ok=True)
    (path / log).write_text(text)


class Collect(unittest.TestCase):
    def setUp(self):
        self.spec = Path(tempfile.mkdtemp()) / "spec"

    def test_least_typical_and_most_over_corners(self):
        for corner, value in (("tt", 12.0), ("ss_hot", 9.0), ("ff_cold", 18.0)):
            run(self.spec, "ac", corner, f"bw_mhz = {value}\npeaking_db = 0\n")
        least, typical, most, corners = datasheet.summary(datasheet.collect(self.spec, "ac", "bw_mhz"))
        self.assertEqual(least, (9.0, "ss_hot"))
        self.assertEqual(most, (18.0, "ff_cold"))
        self.assertEqual((typical, corners), (12.0, 3))

    def test_extremes_in_both_orders(self):
        for values in (((1.0, 3.0)), ((3.0, 1.0))):
            spec = Path(tempfile.mkdtemp()) / "spec"
            for corner, value in zip(("ss_cold", "ff_hot"), values):
                run(spec, "loop", corner, f"loop_gain = {value}\n")
            least, _, most, _ = datasheet.summary(datasheet.collect(spec, "loop", "loop_gain"))
            self.assertEqual(least[0], 1.0)
            self.assertEqual(most[0], 3.0)
            self.assertEqual(least[1], "ss_cold" if values[0] == 1.0 else "ff_hot")

    def test_samples_count_for_their_corner_and_the_gain_error(self):
        for number, value in enumerate((-1.99, -1.97), start=1):
            run(self.spec, "gain", f"tt_sample_{number}", f"gain = {value}\n")
        by_corner = datasheet.collect(self.spec, "gain", "gain")
        self.assertEqual(by_corner, {"tt": [-1.99, -1.97]})
        self.assertAlmostEqual(datasheet.summary(by_corner)[1], -1.98)
        errors = datasheet.collect(self.spec, "gain", "gain_error_pct")["tt"]
        self.assertAlmostEqual(errors[0], -0.5)
        self.assertAlmostEqual(errors[1], -1.5)

    def test_modes_are_kept_apart(self):
        for low, full in ((5.0, 12.0), (12.0, 5.0)):
            spec = Path(tempfile.mkdtemp()) / "spec"
            run(spec, "ac", "ss_hot", f"bw_mhz = {full}\n")
            run(spec, "ac", "ss_hot_lp_1", f"bw_mhz = {low}\n")
            run(spec, "ac", "ff_1v62_hot_high_lp_1", "bw_mhz = 7.5\n")
            self.assertEqual(datasheet.collect(spec, "ac", "bw_mhz"), {"ss_hot": [full]})
            self.assertEqual(datasheet.collect(spec, "ac", "bw_mhz", low_power=True),
                             {"ss_hot": [low], "ff_1v62_hot_high": [7.5]})

    def test_samples_with_lp_high_count_for_their_corner(self):
        run(self.spec, "gain", "tt_lp_1_sample_1", "gain = -1.99\n")
        run(self.spec, "gain", "tt_lp_1_sample_2", "gain = -1.985\n")
        run(self.spec, "gain", "tt_sample_1", "gain = -1.995\n")
        self.assertEqual(datasheet.collect(self.spec, "gain", "gain", low_power=True), {"tt": [-1.99, -1.985]})
        self.assertEqual(datasheet.collect(self.spec, "gain", "gain"), {"tt": [-1.995]})

    def test_a_mode_without_runs_or_a_strange_folder_fails(self):
        run(self.spec, "ac", "tt", "bw_mhz = 12\n")
        with self.assertRaises(DatasheetError):
            datasheet.collect(self.spec, "ac", "bw_mhz", low_power=True)
        run(self.spec, "ac", "tt lp=1", "bw_mhz = 6\n")
        with self.assertRaises(DatasheetError):
            datasheet.collect(self.spec, "ac", "bw_mhz")

    def test_command_and_run_logs_are_read(self):
        run(self.spec, "model", "tt", "bw_model_mhz = 12.8\n", log="command.log")
        self.assertEqual(datasheet.collect(self.spec, "model", "bw_model_mhz"), {"tt": [12.8]})

    def test_missing_bench_figure_or_log_fails(self):
        with self.assertRaises(DatasheetError):
            datasheet.collect(self.spec, "ac", "bw_mhz")
        run(self.spec, "ac", "tt", "bw_mhz = twelve\n")
        with self.assertRaises(DatasheetError):
            datasheet.collect(self.spec, "ac", "bw_mhz")
        (self.spec / "ac" / "ss_hot").mkdir()
        with self.assertRaises(DatasheetError):
            datasheet.printed(self.spec / "ac" / "ss_hot")


class Inputs(unittest.TestCase):
    def test_offset_sigma_read_and_its_absence_fails(self):
        folder = Path(tempfile.mkdtemp())
        good = folder / "values.csv"
        good.write_text("row,where,value,unit,netlist\noffset,\"tt, sigma of 30 samples\",2.06,mV,schematic\n")
        self.assertEqual(datasheet.offset_sigma(good)[0], 2.06)
        bad = folder / "bad.csv"
        bad.write_text("row,where,value,unit,netlist\nbandwidth,tt,9,MHz,schematic\n")
        for path in (bad, folder / "none.csv"):
            with self.subTest(path=path.name), self.assertRaises(DatasheetError):
                datasheet.offset_sigma(path)

    def test_layout_area_and_status(self):
        folder = Path(tempfile.mkdtemp())
        report = folder / "report.json"
        report.write_text(json.dumps({
            "figures": {"opamp.area_um2": 5000.0, "feedback_network.area_um2": 600.0},
            "checks": {"drc": {"status": "pass"}, "lvs": {"status": "fail"}},
        }))
        cells = ("opamp", "feedback_network")
        self.assertEqual(datasheet.layout(report, cells), (5600.0, {"drc": "pass", "lvs": "fail"}))
        self.assertEqual(datasheet.layout(report, ("opamp",))[0], 5000.0)
        with self.assertRaises(DatasheetError):
            datasheet.layout(report, ("opamp", "bias_network"))
        report.write_text(json.dumps({"figures": {"opamp.area_um2": 5000.0}, "checks": {}}))
        with self.assertRaises(DatasheetError):
            datasheet.layout(report, cells)
        report.write_text("{")
        with self.assertRaises(DatasheetError):
            datasheet.layout(report, cells)


class Pins(unittest.TestCase):
    CASES = ROOT / "tests" / "cases"

    def test_edge_layer_and_place_of_each_pin(self):
        pins = datasheet.lef_pins(self.CASES / "pins_small.lef")
        expected = [("A", "left", "met4", 4.5, 1.0), ("B", "right", "met3", 12.2, 0.4),
                    ("C", "top", "met2", 3.0, 2.0), ("D", "bottom", "met2", 8.5, 1.0)]
        self.assertEqual([pin[:3] for pin in pins], [pin[:3] for pin in expected])
        for pin, want in zip(pins, expected):
            self.assertAlmostEqual(pin[3], want[3])
            self.assertAlmostEqual(pin[4], want[4])

    def test_origin_shifts_the_shapes(self):
        pins = datasheet.lef_pins(self.CASES / "pins_origin.lef")
        self.assertEqual(pins[0][:3], ("A", "left", "met4"))
        self.assertAlmostEqual(pins[0][3], 4.5)

    def test_pin_off_every_edge_garbled_or_missing_fails(self):
        for name in ("pins_interior.lef", "pins_garbled.lef", "pins_no_size.lef", "pins_absent.lef"):
            with self.subTest(name=name), self.assertRaises(DatasheetError):
                datasheet.lef_pins(self.CASES / name)

    def test_pin_table_lists_every_pin(self):
        text = datasheet.render_pins(datasheet.lef_pins(self.CASES / "pins_small.lef"), "pins_small.lef")
        self.assertIn("Generated by scripts/datasheet.py from pins_small.lef", text)
        self.assertIn("D   bottom met2  8.500         1.000", text)


class Status(unittest.TestCase):
    def test_limit_judged_on_both_extremes(self):
        self.assertEqual(datasheet.status((8, None, False), 8.6, 18.0), "met")
        self.assertTrue(datasheet.status((8, None, False), 7.9, 18.0).startswith("unmet"))
        self.assertEqual(datasheet.status((None, 300, False), 60.0, 129.0), "met")
        self.assertTrue(datasheet.status((None, 300, False), 60.0, 301.0).startswith("unmet"))
        self.assertTrue(datasheet.status((-2.02, -1.98, False), -1.99, -1.97).startswith("unmet"))
        self.assertTrue(datasheet.status((-2.02, -1.98, False), -2.03, -1.99).startswith("unmet"))
        self.assertEqual(datasheet.status(datasheet.NONE, 1.0, 2.0), "")

    def test_q_carries_the_corners_of_its_extremes(self):
        for corners in (("ss_hot", "ff_1v62_cold_low"), ("ff_1v62_cold_low", "ss_hot")):
            with self.subTest(corners=corners):
                low, high = datasheet.extremes("q", (0.6601, corners[0]), (0.9807, corners[1]))
                self.assertEqual(low, f"0.6601 ({corners[0]})")
                self.assertEqual(high, f"0.9807 ({corners[1]})")
        self.assertEqual(datasheet.extremes("bw_mhz", (13.06, "ss_hot"), (25.87, "ff_cold")), ("13.06", "25.87"))

    def test_limit_text(self):
        self.assertEqual(datasheet.limit_text((-2.02, -1.98, False)), "-2.02 to -1.98")
        self.assertEqual(datasheet.limit_text((8, None, True)), "at least 8 (own)")
        self.assertEqual(datasheet.limit_text((None, 10, False)), "at most 10")
        self.assertEqual(datasheet.limit_text(datasheet.NONE), "")


class Document(unittest.TestCase):
    def test_generated_block_is_replaced_and_the_rest_kept(self):
        document = Path(tempfile.mkdtemp()) / "datasheet.rst"
        document.write_text(f"Head\n\n{datasheet.BEGIN}\n\nold\n\n{datasheet.END}\n\nTail\n")
        datasheet.splice(document, "new")
        self.assertEqual(document.read_text(), f"Head\n\n{datasheet.BEGIN}\n\nnew\n\n{datasheet.END}\n\nTail\n")

    def test_second_block_is_replaced_by_its_own_markers(self):
        document = Path(tempfile.mkdtemp()) / "datasheet.rst"
        document.write_text(f"{datasheet.PINS_BEGIN}\nold\n{datasheet.PINS_END}\n{datasheet.BEGIN}\nkept\n{datasheet.END}\n")
        datasheet.splice(document, "pins", datasheet.PINS_BEGIN, datasheet.PINS_END)
        self.assertEqual(document.read_text(), f"{datasheet.PINS_BEGIN}\n\npins\n\n{datasheet.PINS_END}\n"
                                               f"{datasheet.BEGIN}\nkept\n{datasheet.END}\n")

    def test_document_without_markers_fails(self):
        document = Path(tempfile.mkdtemp()) / "datasheet.rst"
        document.write_text(f"Head\n{datasheet.END}\n{datasheet.BEGIN}\n")
        with self.assertRaises(DatasheetError):
            datasheet.splice(document, "new")


if __name__ == "__main__":
    unittest.main()
