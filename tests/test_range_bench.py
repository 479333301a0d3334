import pathlib
import sys
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import range_bench  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"
CAL = pathlib.Path(__file__).resolve().parent.parent / "benches/cal.sp"


class Fingers(unittest.TestCase):
    def setUp(self):
        self.netlist = (CASES / "range_cell.spice").read_text()

    def test_inp_fingers_inside_the_amplifier_only(self):
        fingers = range_bench.input_fingers(self.netlist, "inp")
        self.assertEqual(fingers, [("x42", "sky130_fd_pr__pfet_01v8_lvt"), ("x7", "sky130_fd_pr__pfet_01v8_lvt")])

    def test_ing_side_counted_alike(self):
        self.assertEqual(len(range_bench.input_fingers(self.netlist, "ing")), 2)

    def test_schematic_device(self):
        netlist = ".subckt warlume_ea inp inn\nXM1 fl inp cs vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=84 nf=12\n.ends\n"
        self.assertEqual(range_bench.input_fingers(netlist), [("xm1", "sky130_fd_pr__pfet_01v8_lvt")])

    def test_missing_or_lopsided_pair_fails(self):
        with self.assertRaises(range_bench.BenchError):
            range_bench.check_fingers([], [])
        with self.assertRaises(range_bench.BenchError):
            range_bench.check_fingers([("x1", "m")], [("x2", "m"), ("x3", "m")])
        self.assertEqual(range_bench.input_fingers("* no amplifier here\n"), [])


class OffsetLines(unittest.TestCase):
    def test_positive_offset_lowers_each_threshold_shift(self):
        text = range_bench.offset_lines([("x42", "sky130_fd_pr__pfet_01v8_lvt")], 13e-3)
        device = "@m.xdut.xcore.xreg.xea.x42.msky130_fd_pr__pfet_01v8_lvt[delvto]"
        self.assertEqual(text.splitlines(), [f"let delvto_new = {device} - 0.013", f"alter {device} = $&delvto_new"])

    def test_amount_from_a_control_variable(self):
        text = range_bench.offset_lines([("x7", "sky130_fd_pr__pfet_01v8_lvt")], "shift")
        self.assertIn("let delvto_new = @m.xdut.xcore.xreg.xea.x7.msky130_fd_pr__pfet_01v8_lvt[delvto] - $shift", text)

    def test_one_pair_of_lines_a_finger(self):
        text = range_bench.offset_lines([("x1", "m"), ("x2", "m"), ("x3", "m")], -7e-3)
        self.assertEqual(len(text.splitlines()), 6)
        self.assertIn("- -0.007", text)


class ExpectedCode(unittest.TestCase):
    def test_positive_offset_counts_the_negative_side(self):
        # 12.098 mV and -5.3826 mV at code -31: a step of 0.5639 mV, first cancelling code -22
        code, step = range_bench.expected_code(12.098, -5.3826, -31)
        self.assertEqual(code, -22)
        self.assertAlmostEqual(step, 0.56389, places=4)

    def test_negative_offset_counts_the_positive_side(self):
        code, step = range_bench.expected_code(-5.0, 10.5, 31)
        self.assertEqual(code, 10)
        self.assertAlmostEqual(step, 0.5)

    def test_beyond_the_range_saturates(self):
        self.assertEqual(range_bench.expected_code(20.0, 3.5, -31)[0], -31)
        self.assertEqual(range_bench.expected_code(-20.0, -3.5, 31)[0], 31)

    def test_full_code_moving_the_wrong_way_fails(self):
        with self.assertRaises(range_bench.BenchError):
            range_bench.expected_code(12.0, -5.0, 31)


class Judge(unittest.TestCase):
    def found(self, **changes):
        values = {"raw_offset_mv": 12.098, "full_offset_mv": -5.3826, "code": -23, "half_on": 1, "half_with_code": 0}
        values.update(changes)
        return values

    def test_code_error_either_way(self):
        self.assertEqual(range_bench.judge(self.found(code=-23), -31)[2], 1)
        self.assertEqual(range_bench.judge(self.found(code=-19), -31)[2], 3)
        self.assertEqual(range_bench.judge(self.found(code=-22), -31)[2], 0)
        self.assertEqual(range_bench.judge(self.found(code=22), -31)[2], 44)

    def test_half_cell_against_the_held_direction_after_a_flip(self):
        self.assertEqual(range_bench.judge(self.found(), -31)[3], 0)
        self.assertEqual(range_bench.judge(self.found(half_with_code=1), -31)[3], 1)
        self.assertEqual(range_bench.judge(self.found(half_on=0), -31)[3], 1)

    def test_half_cell_with_the_held_direction_when_the_range_runs_out(self):
        beyond = self.found(raw_offset_mv=20.0, full_offset_mv=3.5, code=-31)
        self.assertEqual(range_bench.judge(beyond, -31)[2:], (0, 1))
        self.assertEqual(range_bench.judge(dict(beyond, half_with_code=1), -31)[2:], (0, 0))


class Deck(unittest.TestCase):
    def test_cal_bench_anchors_found(self):
        text = range_bench.range_deck("header.spice", "cells.spice", CAL.read_text(), [("x42", "m")], 7e-3, -31)
        self.assertIn("alter @m.xdut.xcore.xreg.xea.x42.mm[delvto] = $&delvto_new", text)
        self.assertIn("tran 50n 78u 0 100n", text)
        self.assertIn(".param code_full5 = 1 code_full4 = 1 code_full3 = 1", text)
        self.assertNotIn("wrdata", text)
        self.assertEqual(text.count(".control"), text.count(".endc"))

    def test_garbled_cal_bench_fails(self):
        with self.assertRaises(range_bench.BenchError):
            range_bench.range_deck("h", "c", CAL.read_text().replace("tran 50n 68u 0 100n", "tran 50n 90u"), [], 0, 31)

    def test_missing_figure_fails(self):
        with self.assertRaises(range_bench.BenchError):
            range_bench.figures("code = -3\nraw_offset_mv = 1.0\n", ("code", "raw_offset_mv", "full_offset_mv"))
        with self.assertRaises(range_bench.BenchError):
            range_bench.figures("code = nan\n", ("code",))


if __name__ == "__main__":
    unittest.main()
