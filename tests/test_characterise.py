import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "bench"))

import characterise  # noqa: E402
from waveform import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
NETS = {"inn": "inn", "inp": "vref_pin", "out": "vout", "vcb": "vcb", "vss": "0", "vdd": "vdd_pin"}


def driver(cells_text):
    subckts = characterise.read_subckts(cells_text)
    subckts.update({name: body for name, body in characterise.read_subckts(
        (ROOT / "spice/mahogany_driver.spice").read_text()).items() if name == "mahogany_driver"})
    return characterise.flatten(subckts, characterise.top_level(subckts, "opamp"))


class Roles(unittest.TestCase):
    def setUp(self):
        self.cells = (CASES / "model_driver_small.spice").read_text()

    def test_devices_found_by_their_terminals(self):
        found, models, x, y, d = characterise.roles(driver(self.cells), NETS)
        self.assertEqual((x, y, d), ("xamp.x", "y", "xamp.d"))
        self.assertEqual(found["m1"], ["xamp.x0", "xamp.x1"])
        self.assertEqual(found["m3"], ["xamp.x3"])
        self.assertEqual(found["m4"], ["xamp.x4"])
        self.assertEqual(found["m5"], ["xamp.x5"])
        self.assertEqual(found["m6"], ["xamp.x6", "xamp.x7"])
        self.assertEqual(found["m7"], ["xamp.x8"])
        self.assertEqual(found["m9"], ["xamp.x10"])
        self.assertEqual(found["m10"], ["xamp.x11"])
        self.assertEqual(models["xamp.x6"], "sky130_fd_pr__pfet_01v8_lvt")

    def test_swapped_pair_inputs_fail(self):
        swapped = dict(NETS, inn="vref_pin", inp="inn")
        with self.assertRaisesRegex(MeasureError, "M6"):
            characterise.roles(driver(self.cells), swapped)

    def test_missing_device_fails(self):
        cells = self.cells.replace("X6 VDD x OUT VDD", "X6 VDD x n1 VDD").replace("X7 OUT x VDD VDD", "X7 n1 x VDD VDD")
        with self.assertRaisesRegex(MeasureError, "M6"):
            characterise.roles(driver(cells), NETS)

    def test_wrong_port_count_fails(self):
        cells = self.cells.replace(".subckt feedback_network VIN INN VOUT Y VSS", ".subckt feedback_network VIN INN VOUT VSS")
        with self.assertRaisesRegex(MeasureError, "ports"):
            driver(cells)

    def test_probe_copy_has_x_and_d_as_ports(self):
        probe = characterise.probe_subckt(self.cells)
        self.assertIn(".subckt opamp_probe VDD VSS INP INN OUT Y VBN VBP VCB PDB VBS VBL X D\n", probe)
        self.assertTrue(probe.rstrip().endswith(".ends opamp_probe"))
        with self.assertRaises(MeasureError):
            characterise.probe_subckt(self.cells.replace(".subckt opamp ", ".subckt amplifier "))

    def test_top_level_drives_lp_and_wires_vbl(self):
        subckts = characterise.read_subckts(self.cells)
        subckts.update(characterise.read_subckts((ROOT / "spice/mahogany_driver.spice").read_text()))
        lines = characterise.instance_lines(characterise.top_level(subckts, "opamp_probe")).splitlines()
        self.assertIn("xbias vdd_pin 0 ibias_pin pd lp pdb vbn vbp vcb vbs vbl bias_network", lines)
        self.assertIn("xamp vdd_pin 0 vref_pin inn vout y vbn vbp vcb pdb vbs vbl x d opamp_probe", lines)

    def test_driver_with_other_pins_fails(self):
        subckts = characterise.read_subckts(self.cells)
        subckts["mahogany_driver"] = (["vdd", "vss", "vin", "vref", "vout", "ibias", "pd"], [])
        with self.assertRaisesRegex(MeasureError, "7 pins"):
            characterise.top_level(subckts, "opamp")


class Sections(unittest.TestCase):
    def setUp(self):
        self.cells = (CASES / "model_driver_low_power.spice").read_text()
        self.small = (CASES / "model_driver_small.spice").read_text()

    def test_sink_and_tail_sections_are_summed_whatever_their_gates(self):
        found, models, x, y, d = characterise.roles(driver(self.cells), NETS)
        self.assertEqual(found["m7"], ["xamp.x8", "xamp.x13", "xamp.x14"])
        self.assertEqual(found["m5"], ["xamp.x5", "xamp.x15"])
        self.assertEqual((found["m1"], found["m10"]), (["xamp.x0", "xamp.x1"], ["xamp.x11"]))
        lines = characterise.operating_point(x, y, d, found, models).splitlines()
        self.assertIn("let i7 = abs(@m.xamp.x8.msky130_fd_pr__nfet_01v8[id])"
                      " + abs(@m.xamp.x13.msky130_fd_pr__nfet_01v8[id])"
                      " + abs(@m.xamp.x14.msky130_fd_pr__nfet_01v8[id])", lines)
        self.assertIn("let i5 = abs(@m.xamp.x5.msky130_fd_pr__nfet_01v8[id])"
                      " + abs(@m.xamp.x15.msky130_fd_pr__nfet_01v8[id])", lines)

    def test_sections_on_vbl_alone_are_found(self):
        cells = self.cells
        for old, new in (("X8 OUT VBN VSS", "X8 OUT VBN n8"), ("X14 OUT VBN VSS", "X14 OUT VBN n14"),
                         ("X5 tail VBN VSS", "X5 tail VBN n5")):
            cells = cells.replace(old, new)
        found, _, _, _, _ = characterise.roles(driver(cells), NETS)
        self.assertEqual((found["m7"], found["m5"]), (["xamp.x13"], ["xamp.x15"]))

    def test_no_nmos_path_from_out_fails(self):
        for sink in ("X8 OUT VBN n8 VSS sky130_fd_pr__nfet_01v8", "X8 OUT VBN VDD VSS sky130_fd_pr__nfet_01v8",
                     "X8 OUT VBN VSS VSS sky130_fd_pr__pfet_01v8", "X8 OUT VBN OUT VSS sky130_fd_pr__nfet_01v8"):
            cells = self.small.replace("X8 OUT VBN VSS VSS sky130_fd_pr__nfet_01v8", sink)
            with self.subTest(sink=sink), self.assertRaisesRegex(MeasureError, "no NMOS path for the sink M7"):
                characterise.roles(driver(cells), NETS)

    def test_no_nmos_path_from_the_tail_fails(self):
        for tail in ("X5 tail VBN n5 VSS sky130_fd_pr__nfet_01v8", "X5 tail VBN VSS VSS sky130_fd_pr__pfet_01v8"):
            cells = self.small.replace("X5 tail VBN VSS VSS sky130_fd_pr__nfet_01v8", tail)
            with self.subTest(tail=tail), self.assertRaisesRegex(MeasureError, "no NMOS path for the tail M5"):
                characterise.roles(driver(cells), NETS)


class Mode(unittest.TestCase):
    def test_level_from_signoff_lp(self):
        for environment, level in (({"SIGNOFF_LP": "1"}, 1), ({"SIGNOFF_LP": "0"}, 0), ({"SIGNOFF_LP": "1.0"}, 1),
                                   ({"SIGNOFF_CORNER": "tt"}, 0)):
            with self.subTest(environment=environment):
                self.assertEqual(characterise.low_power(environment), level)

    def test_garbled_level_fails(self):
        for text in ("", "high", "0.5", "2", "-1", "nan", "1,0"):
            with self.subTest(text=text), self.assertRaisesRegex(MeasureError, "SIGNOFF_LP"):
                characterise.low_power({"SIGNOFF_LP": text})

    def test_decks_drive_lp(self):
        cells = (CASES / "model_driver_small.spice").read_text()
        subckts = characterise.read_subckts(cells)
        subckts.update(characterise.read_subckts((ROOT / "spice/mahogany_driver.spice").read_text()))
        top = characterise.top_level(subckts, "opamp")
        point = {"vx": 1.4, "vd": 1.4, "vy": 0.5, "vinn": 0.9, "vout_op": 0.9}
        for lp in (0, 1):
            decks = (characterise.loop_deck("header.spice", "cells.spice", top, "", lp),
                     characterise.capacitance_deck("header.spice", "cells.spice", top, "", point, lp))
            for deck in decks:
                with self.subTest(lp=lp, deck=deck.splitlines()[0]):
                    lines = deck.splitlines()
                    self.assertIn(f".param lp = {lp}", lines)
                    self.assertIn("vlp lp_source 0 {lp*vdd}", lines)
                    self.assertIn("xsourcelp lp_source lp source_50", lines)


class Netlist(unittest.TestCase):
    def test_plain_values_are_read(self):
        subckts = characterise.read_subckts(".subckt net A B\nR1 A B 20k\nC1 A B 2p\n.ends net\n")
        self.assertEqual(subckts["net"][1], [("r1", ["a", "b"], "r", {"value": "20k"}),
                                             ("c1", ["a", "b"], "c", {"value": "2p"})])

    def test_value_given_as_a_parameter_fails(self):
        for line in ("R1 A B r=20k", "C1 A B c=2p", "R1 A"):
            with self.subTest(line=line), self.assertRaisesRegex(MeasureError, "plain value"):
                characterise.read_subckts(f".subckt net A B\n{line}\n.ends net\n")

    def test_instance_without_nets_fails(self):
        with self.assertRaisesRegex(MeasureError, "instance"):
            characterise.read_subckts(".subckt net A B\nX1 w=1\n.ends net\n")


class Sink(unittest.TestCase):
    def setUp(self):
        self.degenerated = (CASES / "model_driver_degenerated.spice").read_text()

    def test_sink_on_its_own_gate_line(self):
        found, _, _, y, _ = characterise.roles(driver((CASES / "model_driver_own_gate.spice").read_text()), NETS)
        self.assertEqual(y, "y")
        self.assertEqual(found["m10"], ["xamp.x11"])
        self.assertEqual((found["m5"], found["m7"], found["m9"]), (["xamp.x5"], ["xamp.x8"], ["xamp.x10"]))

    def test_degenerated_sink_is_found_with_both_fingers(self):
        found, models, x, y, d = characterise.roles(driver(self.degenerated), NETS)
        self.assertEqual(found["m10"], ["xamp.x11", "xamp.x15"])
        self.assertEqual(found["m9"], ["xamp.x10"])
        lines = characterise.operating_point(x, y, d, found, models).splitlines()
        self.assertIn("let i10 = abs(@m.xamp.x11.msky130_fd_pr__nfet_01v8[id])"
                      " + abs(@m.xamp.x15.msky130_fd_pr__nfet_01v8[id])", lines)

    def test_stacked_series_and_plain_degeneration(self):
        resistor = "X16 s VSS VSS sky130_fd_pr__res_high_po_0p35 l=20"
        for below in ("X16 s VBN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4",
                      "X16 s n1 VSS sky130_fd_pr__res_high_po_0p35 l=10\nX18 VSS n1 VSS sky130_fd_pr__res_high_po_0p35 l=10",
                      "R16 s VSS 5k"):
            with self.subTest(below=below):
                found, _, _, _, _ = characterise.roles(driver(self.degenerated.replace(resistor, below)), NETS)
                self.assertEqual(found["m10"], ["xamp.x11", "xamp.x15"])

    def test_degeneration_with_a_branch_or_no_way_down_fails(self):
        resistor = "X16 s VSS VSS sky130_fd_pr__res_high_po_0p35 l=20"
        for below in (resistor + "\nX18 s VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1",
                      "X16 s n1 VSS sky130_fd_pr__res_high_po_0p35 l=10\nX18 n1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1"
                      "\nX19 n1 VBN OUT VSS sky130_fd_pr__nfet_01v8 w=1 l=1",
                      "X16 s n1 VSS sky130_fd_pr__res_high_po_0p35 l=20", ""):
            with self.subTest(below=below), self.assertRaisesRegex(MeasureError, "no sink M10"):
                characterise.roles(driver(self.degenerated.replace(resistor, below)), NETS)

    def test_two_sinks_on_y_fail(self):
        with self.assertRaisesRegex(MeasureError, "2 devices .* could each be M10"):
            characterise.roles(driver((CASES / "model_driver_two_sinks.spice").read_text()), NETS)

    def test_no_sink_on_y_fails(self):
        cells = (CASES / "model_driver_small.spice").read_text()
        for sink in ("X11 n3 VBN Y VSS", "X11 VDD VBN Y VSS", "X11 VSS Y VSS VSS"):
            with self.subTest(sink=sink), self.assertRaisesRegex(MeasureError, "no sink M10"):
                characterise.roles(driver(cells.replace("X11 VSS VBN Y VSS", sink)), NETS)


class Printed(unittest.TestCase):
    def write(self, text):
        folder = tempfile.mkdtemp()
        path = Path(folder) / "run.log"
        path.write_text(text)
        return path

    def test_values_read_by_name(self):
        path = self.write("Doing analysis at TEMP = 27\ngm1 = 2.45e-04\ncx = 1.1e-12\nnoise = 3\n")
        self.assertEqual(characterise.read_printed(path, ("gm1", "cx")), {"gm1": 2.45e-4, "cx": 1.1e-12})

    def test_missing_file_fails(self):
        with self.assertRaises(MeasureError):
            characterise.read_printed(Path(tempfile.mkdtemp()) / "none.log", ("gm1",))

    def test_garbled_missing_or_repeated_values_fail(self):
        for text in ("gm1 = 2.4.5e-04\n", "gm1 = nan\n", "cx = 1e-12\n", "gm1 = 1\ngm1 = 2\n", ""):
            with self.subTest(text=text), self.assertRaises(MeasureError):
                characterise.read_printed(self.write(text), ("gm1",))


class Capacitances(unittest.TestCase):
    NAMES = ("r1", "r2", "cx_total", "cout_total", "cc", "cxo", "cy_total", "cinn", "cd")

    def readings(self, **changes):
        values = {"cx_total": 1.03e-12, "cout_total": 1.82e-12, "cc": 1.25e-12, "cxo": 4.6e-15,
                  "cy_total": 1.39e-12, "cinn": 0.21e-12, "cd": 0.27e-12}
        values.update(changes)
        return values

    def test_coupling_is_taken_off_x_and_out(self):
        found, clipped = characterise.node_capacitances(self.readings())
        self.assertEqual(clipped, {})
        self.assertEqual(found["cxo"], 4.6e-15)
        self.assertAlmostEqual(found["cx"], 1.0254e-12, delta=1e-20)
        self.assertAlmostEqual(found["cy"], 0.14e-12, delta=1e-20)
        self.assertAlmostEqual(found["cl"], 2.5654e-12, delta=1e-20)

    def test_small_negative_coupling_is_taken_as_zero(self):
        readings = characterise.read_printed(CASES / "capacitance_negative_cxo.log", self.NAMES)
        found, clipped = characterise.node_capacitances(readings)
        self.assertEqual(clipped, {"cxo": -3.06e-15})
        self.assertEqual(found["cxo"], 0.0)
        self.assertEqual(found["cx"], 1.03e-12)
        self.assertAlmostEqual(found["cl"], 2.57e-12, delta=1e-20)

    def test_coupling_below_the_floor_fails(self):
        found, clipped = characterise.node_capacitances(self.readings(cxo=-9e-15))
        self.assertEqual((found["cxo"], clipped), (0.0, {"cxo": -9e-15}))
        with self.assertRaisesRegex(MeasureError, "cxo"):
            characterise.node_capacitances(self.readings(cxo=-11e-15))

    def test_total_that_is_not_positive_fails(self):
        readings = characterise.read_printed(CASES / "capacitance_negative_total.log", self.NAMES)
        with self.assertRaisesRegex(MeasureError, "cx_total"):
            characterise.node_capacitances(readings)
        for name in characterise.TOTALS:
            for bad in (-1e-13, 0.0):
                with self.subTest(name=name, bad=bad), self.assertRaisesRegex(MeasureError, name):
                    characterise.node_capacitances(self.readings(**{name: bad}))

    def test_missing_or_garbled_reading_fails(self):
        readings = self.readings()
        del readings["cxo"]
        for values in (readings, self.readings(cxo=float("nan")), self.readings(cc="1.25e-12"),
                       self.readings(cd=None)):
            with self.subTest(values=values), self.assertRaises(MeasureError):
                characterise.node_capacitances(values)


class Tones(unittest.TestCase):
    def write(self, text):
        path = Path(tempfile.mkdtemp()) / "vvp.log"
        path.write_text(text)
        return path

    def test_tones_read(self):
        path = self.write("VCD info\ntone 1e6 2.0 180\ntone 2e6 1.9 170\ntone 4e6 1.5 150\ndone\n")
        self.assertEqual(characterise.read_tones(path), ([1e6, 2e6, 4e6], [2.0, 1.9, 1.5]))

    def test_garbled_or_short_tones_fail(self):
        for text in ("tone 1e6 2.0\ntone 2e6 1.9 1\ntone 3e6 1 1\n", "tone 1e6 x 1\ntone 2e6 1 1\ntone 3e6 1 1\n",
                     "tone 1e6 2 1\ntone 2e6 1 1\n", "tone -1e6 2 1\ntone 2e6 1 1\ntone 3e6 1 1\n"):
            with self.subTest(text=text), self.assertRaises(MeasureError):
                characterise.read_tones(self.write(text))
        with self.assertRaises(MeasureError):
            characterise.read_tones(Path(tempfile.mkdtemp()) / "none.log")


class Error(unittest.TestCase):
    def test_error_is_relative_to_the_transistors_in_both_directions(self):
        self.assertAlmostEqual(characterise.error_pct(11e6, 10e6), 10.0)
        self.assertAlmostEqual(characterise.error_pct(9e6, 10e6), 10.0)
        self.assertAlmostEqual(characterise.error_pct(10e6, 11e6), 100 / 11)

    def test_bandwidth_of_zero_fails(self):
        with self.assertRaises(MeasureError):
            characterise.error_pct(0.0, 10e6)


if __name__ == "__main__":
    unittest.main()
