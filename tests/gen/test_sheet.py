#!/usr/bin/env python3
import os
import pathlib
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "xschem" / "gen"))

from sheet import Sheet  # noqa: E402


def probe():
    sheet = Sheet("gen_probe")
    for net in ("nd", "ng", "ns", "nb", "pd", "pg", "ps", "pb"):
        sheet.pin(net, "inout")
    sheet.group("probe")
    sheet.nfet("nd", "ng", "ns", "nb", 1, 0.15)
    sheet.pfet("pd", "pg", "ps", "pb", 2, 0.15, model="pfet_01v8_lvt")
    return sheet


def netlist(sheet, folder):
    # xschem writes no netlist unless the home folder holds a .xschem folder
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True)
    sheet.write(folder)
    environment = dict(os.environ, HOME=str(home))
    subprocess.run(["xschem", "--rcfile", str(ROOT / "xschem" / "xschemrc"), "-n", "-s", "-q", "-x",
                    "-o", str(folder), str(folder / f"{sheet.cell}.sch")],
                   cwd=ROOT, env=environment, capture_output=True, timeout=120)
    path = folder / f"{sheet.cell}.spice"
    if not path.is_file() or path.stat().st_size == 0:
        raise AssertionError(f"xschem wrote no netlist for {sheet.cell}")
    devices = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("X"):
            devices[words[0]] = words[1:6]
    return devices


class NetlistTest(unittest.TestCase):
    def test_fet_pins(self):
        self.assertIsNotNone(shutil.which("xschem"), "xschem not found")
        self.assertIn("PDK_ROOT", os.environ, "PDK_ROOT not set")
        with tempfile.TemporaryDirectory() as folder:
            devices = netlist(probe(), pathlib.Path(folder))
        self.assertEqual(devices["XM1"], ["nd", "ng", "ns", "nb", "sky130_fd_pr__nfet_01v8"])
        self.assertEqual(devices["XM2"], ["pd", "pg", "ps", "pb", "sky130_fd_pr__pfet_01v8_lvt"])


class RequestTest(unittest.TestCase):
    def setUp(self):
        self.sheet = Sheet("gen_probe")
        self.sheet.group("probe")

    def test_unknown_models(self):
        with self.assertRaises(ValueError):
            self.sheet.nfet("d", "g", "s", "b", 1, 0.15, model="nfet_01v9")
        with self.assertRaises(ValueError):
            self.sheet.pfet("d", "g", "s", "b", 1, 0.15, model="nfet_01v8")
        with self.assertRaises(ValueError):
            self.sheet.resistor("res_unknown_po", "a", "b", 0.35, 10, body="vss")
        with self.assertRaises(ValueError):
            self.sheet.mim_cap("cap_mim_m4_1", "a", "vss", 10, 10)
        with self.assertRaises(ValueError):
            self.sheet.diode("diode_bogus", "vss", "vdd", 1, 4)

    def test_missing_nets(self):
        with self.assertRaises(ValueError):
            self.sheet.nfet("d", "g", "s", None, 1, 0.15)
        with self.assertRaises(ValueError):
            self.sheet.pfet("d", "", "s", "vdd", 1, 0.15)
        with self.assertRaises(ValueError):
            self.sheet.resistor("res_high_po", "a", "b", 0.35, 10)
        with self.assertRaises(ValueError):
            self.sheet.wire_load(None, "10f")

    def test_garbled_values(self):
        with self.assertRaises(ValueError):
            self.sheet.nfet("d", "g", "s", "vss", -1, 0.15)
        with self.assertRaises(ValueError):
            self.sheet.nfet("d", "g", "s", "vss", 1, 0.15, nf=1.5)
        with self.assertRaises(ValueError):
            self.sheet.nfet("d g", "g", "s", "vss", 1, 0.15)
        with self.assertRaises(ValueError):
            self.sheet.wire_load("a", "20 fF")
        with self.assertRaises(ValueError):
            self.sheet.resistor("res_generic_m4", "a", "b", 1, 10, body="vss")

    def test_device_names(self):
        self.sheet.wire_load("a", "1f", name="C2")
        self.sheet.wire_load("a", "1f")
        self.sheet.wire_load("a", "1f")
        self.assertEqual(self.sheet.names, {"C1", "C2", "C3"})
        with self.assertRaises(ValueError):
            self.sheet.wire_load("a", "1f", name="C3")
        with self.assertRaises(ValueError):
            self.sheet.nfet("d", "g", "s", "vss", 1, 0.15, name="R9")

    def test_pins(self):
        self.sheet.pin("a", "in")
        self.sheet.pin("b", "out")
        self.sheet.pin("c", "inout", side="left")
        self.sheet.nfet("b", "a", "c", "c", 1, 0.15)
        boxes = [line.split("{")[1].split()[0] for line in self.sheet.symbol().splitlines()
                 if line.startswith("B 5")]
        self.assertEqual(boxes, ["name=a", "name=b", "name=c"])
        with self.assertRaises(ValueError):
            self.sheet.pin("a", "inout")
        with self.assertRaises(ValueError):
            self.sheet.pin("d", "bidir")
        self.sheet.pin("e", "in")
        with self.assertRaises(ValueError):
            self.sheet.schematic()

    def test_devices_need_a_group(self):
        with self.assertRaises(ValueError):
            Sheet("gen_probe").nfet("d", "g", "s", "vss", 1, 0.15)


if __name__ == "__main__":
    unittest.main(verbosity=2)
