import os
import re
import shutil
import subprocess
import tempfile
import unittest
from itertools import zip_longest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SYMBOL = ROOT / "xschem/mahogany_driver.sym"
SCHEMATIC = CASES / "symbol_placed.sch"


def netlist(schematic, library, folder):
    xschem = shutil.which("xschem")
    if xschem is None:
        raise RuntimeError("xschem is not on PATH")

    # xschem can exit with no netlist when HOME has no .xschem folder, as on a clean CI machine.
    home = Path(folder) / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)

    # Undo is kept in memory, because runs that start together can fail with undo on disk.
    # The exit code is ignored, because xschem returns 10 for a symbol with no schematic beside it.
    setup = f"set undo_type memory; set XSCHEM_LIBRARY_PATH [join [list {{{library}}} $XSCHEM_LIBRARY_PATH] :]"
    output = Path(folder) / "placed.spice"
    subprocess.run([xschem, "-n", "-q", "-x", "-s", "-o", str(folder), "--netlist_filename", output.name,
                    "--tcl", setup, str(schematic)],
                   cwd=folder, env=dict(os.environ, HOME=str(home)), capture_output=True, timeout=60, check=False)
    if not output.exists():
        raise RuntimeError(f"xschem wrote no netlist for {schematic}")
    return output.read_text()


def pin_mismatch(subckt_text, netlist_text):
    ports = re.search(r"^\.subckt\s+mahogany_driver\s+(.+)$", subckt_text, re.MULTILINE | re.IGNORECASE)
    if ports is None:
        raise ValueError("no .subckt mahogany_driver line")
    instance = re.search(r"^x1\s+(.+?)\s+mahogany_driver\s*$", netlist_text, re.MULTILINE | re.IGNORECASE)
    if instance is None:
        raise ValueError("no instance line for x1")

    # Every net of symbol_placed.sch is named net_ and its pin in lower case.
    pins = [net.removeprefix("net_").upper() for net in instance.group(1).split()]
    return [(position, port, pin) for position, (port, pin) in enumerate(zip_longest(ports.group(1).split(), pins), 1)
            if port != pin]


class PinOrder(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.folder)
        self.subckt = (ROOT / "spice/mahogany_driver.spice").read_text()

    def test_symbol_follows_subckt_ports(self):
        text = netlist(SCHEMATIC, SYMBOL.parent, self.folder)
        self.assertEqual(pin_mismatch(self.subckt, text), [])

    def test_swapped_pins_are_reported(self):
        lines = SYMBOL.read_text().splitlines(keepends=True)
        pins = [index for index, line in enumerate(lines) if line.startswith("B 5 ")]
        self.assertEqual(len(pins), 8)
        lines[pins[2]], lines[pins[3]] = lines[pins[3]], lines[pins[2]]
        library = Path(self.folder) / "swapped"
        library.mkdir()
        (library / SYMBOL.name).write_text("".join(lines))

        text = netlist(SCHEMATIC, library, self.folder)
        self.assertEqual(pin_mismatch(self.subckt, text), [(3, "VIN", "VREF"), (4, "VREF", "VIN")])

    def test_missing_symbol_fails(self):
        library = Path(self.folder) / "empty"
        library.mkdir()
        text = netlist(SCHEMATIC, library, self.folder)
        with self.assertRaisesRegex(ValueError, "instance line"):
            pin_mismatch(self.subckt, text)

    def test_missing_netlist_fails(self):
        with self.assertRaisesRegex(RuntimeError, "no netlist"):
            netlist(Path(self.folder) / "absent.sch", SYMBOL.parent, self.folder)

    def test_garbled_netlist_fails(self):
        with self.assertRaisesRegex(ValueError, "instance line"):
            pin_mismatch(self.subckt, (CASES / "symbol_netlist_garbled.spice").read_text())

    def test_short_instance_line_is_reported(self):
        text = "x1 net_vdd net_vss net_vin net_vref net_vout mahogany_driver\n"
        self.assertEqual(pin_mismatch(self.subckt, text), [(6, "IBIAS", None), (7, "PD", None), (8, "LP", None)])

    def test_missing_subckt_line_fails(self):
        text = "x1 net_vdd net_vss net_vin net_vref net_vout net_ibias net_pd net_lp mahogany_driver\n"
        with self.assertRaisesRegex(ValueError, "subckt"):
            pin_mismatch(self.subckt.replace(".subckt mahogany_driver", ".subckt driver"), text)


if __name__ == "__main__":
    unittest.main()
