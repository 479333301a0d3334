import pathlib
import sys
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import inner_loops  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"
LOOPS = (("booster_left", ("pm", "fl")), ("dac_reference", ("dg", "vr")))


class Cut(unittest.TestCase):
    def setUp(self):
        self.netlist = (CASES / "inner_cell.spice").read_text()

    def test_gate_opened_and_probes_added(self):
        text, nets = inner_loops.cut(self.netlist, "warlume_ea", LOOPS)
        self.assertEqual(nets, {"booster_left": "gbl_booster_left", "dac_reference": "vx_dac_reference"})
        lines = text.splitlines()
        self.assertIn("XM34 pm gbl_booster_left fl vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1", lines)
        self.assertIn("vloop_booster_left gbl_booster_left gbl dc 0 ac 0", lines)
        self.assertIn("iloop_booster_left 0 gbl_booster_left dc 0 ac 0", lines)
        probe = lines.index("vloop_booster_left gbl_booster_left gbl dc 0 ac 0")
        start = next(index for index, line in enumerate(lines) if line.startswith(".subckt warlume_ea"))
        end = next(index for index in range(start, len(lines)) if lines[index] == ".ends")
        self.assertTrue(start < probe < end)

    def test_booster_itself_keeps_its_gate(self):
        text, _ = inner_loops.cut(self.netlist, "warlume_ea", LOOPS)
        self.assertIn("XM36 gbl fl vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=16 nf=1", text.splitlines())

    def test_source_and_drain_either_way_and_split_fingers(self):
        # the extracted follower comes as two devices, one with drain and source swapped
        text, nets = inner_loops.cut(self.netlist, "warlume_ea", LOOPS)
        lines = text.splitlines()
        self.assertIn("X1 dg vx_dac_reference vr vss sky130_fd_pr__nfet_01v8_lvt ad=1 w=5 l=0.5", lines)
        self.assertIn("X2 vr vx_dac_reference dg vss sky130_fd_pr__nfet_01v8_lvt ad=1 w=5 l=0.5", lines)

    def test_continuation_lines_joined(self):
        text, _ = inner_loops.cut(self.netlist, "warlume_ea", LOOPS)
        self.assertNotIn("\n+", text)

    def test_missing_device_fails(self):
        with self.assertRaises(inner_loops.NetlistError):
            inner_loops.cut(self.netlist, "warlume_ea", (("booster_output", ("cmp", "tr")),))

    def test_devices_on_two_gates_fail(self):
        with self.assertRaises(inner_loops.NetlistError):
            inner_loops.cut(self.netlist, "warlume_ea", (("split", ("cmp", "fr")),))

    def test_missing_cell_fails(self):
        with self.assertRaises(inner_loops.NetlistError):
            inner_loops.cut(self.netlist, "nokit_cell", LOOPS)

    def test_other_cells_untouched(self):
        text, _ = inner_loops.cut(self.netlist, "warlume_ea", LOOPS)
        self.assertIn("XM1 pm gbl fl vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1", text.splitlines())


class Margins(unittest.TestCase):
    def test_each_loop_keeps_its_own_figures(self):
        log = "\n".join([
            "loop = booster_left", "phase_margin_deg = 61.5", "crossover_hz = 2e6",
            "loop = dac_reference", "phase_margin_deg = 83.25", "crossover_hz = 4e5",
        ])
        figures = inner_loops.margins(log, LOOPS)
        self.assertEqual(figures["booster_left_pm_deg"], 61.5)
        self.assertEqual(figures["dac_reference_pm_deg"], 83.25)
        self.assertEqual(figures["dac_reference_crossover_hz"], 4e5)

    def test_order_reversed(self):
        log = "\n".join([
            "loop = dac_reference", "phase_margin_deg = 83.25",
            "loop = booster_left", "phase_margin_deg = 61.5",
        ])
        figures = inner_loops.margins(log, LOOPS)
        self.assertEqual(figures["booster_left_pm_deg"], 61.5)
        self.assertEqual(figures["dac_reference_pm_deg"], 83.25)

    def test_missing_loop_fails(self):
        with self.assertRaises(inner_loops.NetlistError):
            inner_loops.margins("loop = booster_left\nphase_margin_deg = 61.5\n", LOOPS)

    def test_garbled_value_fails(self):
        log = "loop = booster_left\nphase_margin_deg = abc\nloop = dac_reference\nphase_margin_deg = 70\n"
        with self.assertRaises(inner_loops.NetlistError):
            inner_loops.margins(log, LOOPS)

    def test_figure_before_any_loop_ignored(self):
        log = "phase_margin_deg = 12\nloop = booster_left\nphase_margin_deg = 61.5\nloop = dac_reference\nphase_margin_deg = 70\n"
        self.assertEqual(inner_loops.margins(log, LOOPS)["booster_left_pm_deg"], 61.5)


if __name__ == "__main__":
    unittest.main()
