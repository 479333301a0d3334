import pathlib
import sys
import tempfile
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

    def test_offset_in_series_with_the_input_gate(self):
        text, nets = inner_loops.cut(self.netlist, "warlume_ea", LOOPS, offset=("cs", "fr"))
        lines = text.splitlines()
        self.assertIn("X5 cs ing_offset fr vdd sky130_fd_pr__pfet_01v8_lvt ad=0.98 w=7 l=0.5", lines)
        self.assertIn("X6 fr ing_offset cs vdd sky130_fd_pr__pfet_01v8_lvt ad=0.98 w=7 l=0.5", lines)
        self.assertIn("X7 fl inp cs vdd sky130_fd_pr__pfet_01v8_lvt ad=0.98 w=7 l=0.5", lines)
        self.assertIn("voffset ing_offset ing dc 0", lines)
        self.assertNotIn("offset", nets)
        self.assertFalse([line for line in lines if line.startswith("iloop_offset")])
        source = lines.index("voffset ing_offset ing dc 0")
        start = next(index for index, line in enumerate(lines) if line.startswith(".subckt warlume_ea"))
        end = next(index for index in range(start, len(lines)) if lines[index] == ".ends")
        self.assertTrue(start < source < end)

    def test_no_offset_in_regulation(self):
        text, _ = inner_loops.cut(self.netlist, "warlume_ea", LOOPS)
        self.assertNotIn("voffset", text)
        self.assertIn("X5 cs ing fr vdd sky130_fd_pr__pfet_01v8_lvt ad=0.98 w=7 l=0.5", text.splitlines())

    def test_missing_offset_device_fails(self):
        with self.assertRaises(inner_loops.NetlistError):
            inner_loops.cut(self.netlist, "warlume_ea", LOOPS, offset=("cs", "nokit_net"))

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


class Calibration(unittest.TestCase):
    def test_low_and_high(self):
        self.assertFalse(inner_loops.calibration("0"))
        self.assertTrue(inner_loops.calibration("1"))
        self.assertTrue(inner_loops.calibration("1.0"))

    def test_other_values_fail(self):
        for value in ("2", "-1", "0.5", "", "high"):
            with self.subTest(value=value), self.assertRaises(inner_loops.BenchError):
                inner_loops.calibration(value)


class Held(unittest.TestCase):
    def test_source_and_error_read(self):
        log = "hold_source_v = 0.799298\nhold_error_mv = -0.0648\nhold_steps = 7\n"
        self.assertEqual(inner_loops.held(log), (0.799298, -0.0648))

    def test_off_level_fails_either_side(self):
        for error in ("2.5", "-2.5"):
            log = f"hold_source_v = 8.1e-05\nhold_error_mv = {error}\n"
            with self.subTest(error=error), self.assertRaises(inner_loops.BenchError):
                inner_loops.held(log)

    def test_within_a_wider_limit(self):
        log = "hold_source_v = 8.1e-05\nhold_error_mv = -2.5\n"
        self.assertEqual(inner_loops.held(log, limit_mv=3), (8.1e-05, -2.5))

    def test_missing_figures_fail(self):
        for log in ("hold_source_v = 8.1e-05\n", "hold_error_mv = 0.1\n", ""):
            with self.subTest(log=log), self.assertRaises(inner_loops.BenchError):
                inner_loops.held(log)

    def test_garbled_figures_fail(self):
        for log in ("hold_source_v = 8.1e-05\nhold_error_mv = nan\n",
                    "hold_source_v = failed\nhold_error_mv = 0.1\n"):
            with self.subTest(log=log), self.assertRaises(inner_loops.BenchError):
                inner_loops.held(log)


class Decks(unittest.TestCase):
    def test_threshold_forces_cmp_and_holds_det_at_half_supply(self):
        text = inner_loops.threshold_deck("header.spice", "opened.spice", "20")
        lines = text.splitlines()
        self.assertIn("vforce xreg.cmp 0 dc 0", lines)
        self.assertIn("set hold_source = vforce", lines)
        self.assertIn("set hold_node = det", lines)
        self.assertIn("let hold_level = supply / 2", lines)
        self.assertIn("let source_low = 0", lines)
        self.assertIn("let source_high = supply", lines)

    def test_calibration_holds_cmp_with_the_offset(self):
        text = inner_loops.calibration_deck("header.spice", "opened.spice", "1", 0.799298)
        lines = text.splitlines()
        self.assertNotIn("vforce xreg.cmp 0 dc 0", lines)
        self.assertIn("set hold_source = v.xreg.xea.voffset", lines)
        self.assertIn("set hold_node = xreg.cmp", lines)
        self.assertIn("let hold_level = 0.799298", lines)
        self.assertIn(".param iled_ma = 1", lines)

    def test_calibration_state_in_both_calibration_decks_only(self):
        for text in (inner_loops.threshold_deck("h", "o", "20"), inner_loops.calibration_deck("h", "o", "20", 0.8)):
            self.assertIn("alter vcal dc = supply", text.splitlines())
            self.assertIn("alter vhold dc = supply", text.splitlines())
        regulation = inner_loops.deck("h", "o", "20")
        self.assertNotIn("alter vcal", regulation)
        self.assertNotIn("alter vhold", regulation)
        self.assertIn('echo "Error: led current off its named value"', regulation)

    def test_both_calibration_decks_simulate_the_same_circuit(self):
        # the detector keeps its mismatch draw only where both decks hold the same instances in the same order
        threshold = inner_loops.threshold_deck("h", "o", "20").split(".control")[0].splitlines()
        calibration = inner_loops.calibration_deck("h", "o", "20", 0.8).split(".control")[0].splitlines()
        self.assertEqual([line for line in threshold[1:] if line != "vforce xreg.cmp 0 dc 0"], calibration[1:])


class Simulate(unittest.TestCase):
    def run_case(self, name):
        with tempfile.TemporaryDirectory() as folder:
            return inner_loops.simulate(pathlib.Path(folder), "case", (CASES / name).read_text())

    def test_known_answer_reaches_the_log(self):
        figures = dict(match.groups() for match in map(inner_loops.FIGURE.match, self.run_case(
            "runner_divider.sp").splitlines()) if match)
        self.assertAlmostEqual(float(figures["divided"]), 0.25, places=6)

    def test_error_line_and_missing_netlist_fail(self):
        for name in ("runner_error_line.sp", "runner_missing_include.sp"):
            with self.subTest(name=name), self.assertRaises(inner_loops.BenchError):
                self.run_case(name)


if __name__ == "__main__":
    unittest.main()
