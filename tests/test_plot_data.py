import pathlib
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc" / "plots"))

import benchdata  # noqa: E402
from benchdata import BenchDataError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "plots"


class Table(unittest.TestCase):
    def test_known_columns(self):
        table = benchdata.read_table(CASES / "trim_residual.txt")
        self.assertEqual(list(table), ["trim_code", "residual"])
        self.assertEqual(table["trim_code"], [-31.0, 0.0, 31.0])
        self.assertEqual(table["residual"], [-16.8622, -0.46489, 16.3341])

    def test_one_row_file(self):
        half = benchdata.read_table(CASES / "trim_half.txt")
        self.assertEqual(half["half_up_mv"], [-0.22187])
        self.assertEqual(half["half_down_mv"], [-0.718765])

    def test_missing_file_fails(self):
        with self.assertRaises(BenchDataError):
            benchdata.read_table(CASES / "no_such_table.txt")

    def test_garbled_value_fails(self):
        with self.assertRaisesRegex(BenchDataError, "garbled_value.txt:3"):
            benchdata.read_table(CASES / "garbled_value.txt")

    def test_short_row_fails(self):
        with self.assertRaisesRegex(BenchDataError, "2 fields where the header names 3"):
            benchdata.read_table(CASES / "short_row.txt")

    def test_not_finite_fails(self):
        with self.assertRaisesRegex(BenchDataError, "not finite"):
            benchdata.read_table(CASES / "not_finite.txt")

    def test_header_only_fails(self):
        with self.assertRaisesRegex(BenchDataError, "no data"):
            benchdata.read_table(CASES / "header_only.txt")

    def test_repeated_column_fails(self):
        with self.assertRaisesRegex(BenchDataError, "repeated"):
            benchdata.read_table(CASES / "repeated_column.txt")

    def test_required_column(self):
        table = benchdata.read_table(CASES / "trim_residual.txt")
        benchdata.require(table, ("trim_code", "residual"), "case")
        with self.assertRaisesRegex(BenchDataError, "no column gain_db"):
            benchdata.require(table, ("trim_code", "gain_db"), "case")


class Figures(unittest.TestCase):
    def test_known_figures(self):
        figures = benchdata.read_figures(CASES / "run.log")
        self.assertEqual(figures["residual_signed_mv"], -0.154823)
        self.assertEqual(figures["code"], -5.0)
        self.assertEqual(figures["code_b2"], 4.550436e-09)
        self.assertNotIn("residual_avg", figures)

    def test_missing_figure_fails(self):
        figures = benchdata.read_figures(CASES / "run.log")
        self.assertEqual(benchdata.figure(figures, "cal_time_us"), 48.5121)
        with self.assertRaisesRegex(BenchDataError, "overshoot_pct not printed"):
            benchdata.figure(figures, "overshoot_pct")

    def test_reported_error_fails(self):
        with self.assertRaisesRegex(BenchDataError, "does not regulate"):
            benchdata.read_figures(CASES / "run_error.log")

    def test_log_without_figures_fails(self):
        with self.assertRaisesRegex(BenchDataError, "no figure"):
            benchdata.read_figures(CASES / "run_empty.log")

    def test_missing_log_fails(self):
        with self.assertRaises(BenchDataError):
            benchdata.read_figures(CASES / "no_such_run.log")


class Folders(unittest.TestCase):
    def test_names(self):
        self.assertEqual(benchdata.run_name("tt", sample=3), "tt_sample_3")
        self.assertEqual(benchdata.run_name("ff_hot", vdim_mv=50), "ff_hot_vdim_mv_50")
        self.assertEqual(benchdata.run_name("tt", iled_ma=1, code=-31), "tt_code_-31_iled_ma_1")
        self.assertEqual(benchdata.run_name("tt", code=-31, iled_ma=1), "tt_code_-31_iled_ma_1")
        self.assertEqual(benchdata.run_name("ss_cold", 2, vdim_mv=200), "ss_cold_vdim_mv_200_sample_2")

    def test_folder(self):
        with tempfile.TemporaryDirectory() as spec:
            (pathlib.Path(spec) / "loop" / "tt_iled_ma_20").mkdir(parents=True)
            self.assertEqual(benchdata.run_folder(spec, "loop", "tt", iled_ma=20).name, "tt_iled_ma_20")
            with self.assertRaisesRegex(BenchDataError, "no such run folder"):
                benchdata.run_folder(spec, "loop", "tt", iled_ma=1)

    def test_folder_of_a_command_line_point(self):
        with tempfile.TemporaryDirectory() as spec:
            (pathlib.Path(spec) / "dim" / "ff_hot_vdim_mv_50.0").mkdir(parents=True)
            self.assertEqual(benchdata.run_folder(spec, "dim", "ff_hot", vdim_mv=50).name, "ff_hot_vdim_mv_50.0")
            (pathlib.Path(spec) / "dim" / "ff_hot_vdim_mv_50").mkdir()
            with self.assertRaisesRegex(BenchDataError, "two run folders"):
                benchdata.run_folder(spec, "dim", "ff_hot", vdim_mv=50)

    def test_netlists(self):
        extracted, schematic = benchdata.netlists(CASES / "cells.spice")
        self.assertEqual(extracted, ["warlume_ea"])
        self.assertEqual(schematic, ["warlume_d2v", "warlume_bias"])
        self.assertEqual(benchdata.netlist_text(extracted, schematic),
                         "warlume_ea extracted from layout and warlume_d2v, warlume_bias from schematics")

    def test_netlists_need_cells(self):
        with self.assertRaisesRegex(BenchDataError, "names no cell"):
            benchdata.netlists(CASES / "run.log")
        with self.assertRaises(BenchDataError):
            benchdata.netlists(CASES / "no_such_cells.spice")


class Worst(unittest.TestCase):
    def test_farthest_from_zero(self):
        self.assertEqual(benchdata.farthest([(0.2, "tt"), (-0.5, "ff_hot")]), (-0.5, "ff_hot"))
        self.assertEqual(benchdata.farthest([(-0.5, "ff_hot"), (0.2, "tt")]), (-0.5, "ff_hot"))
        self.assertEqual(benchdata.farthest([(0.4, "tt"), (-0.1, "ss_cold")]), (0.4, "tt"))
        self.assertEqual(benchdata.farthest([(-0.1, "ss_cold"), (0.4, "tt")]), (0.4, "tt"))

    def test_least(self):
        self.assertEqual(benchdata.least([(80.6, "tt"), (74.5, "ff_hot")]), (74.5, "ff_hot"))
        self.assertEqual(benchdata.least([(74.5, "ff_hot"), (80.6, "tt")]), (74.5, "ff_hot"))

    def test_empty_fails(self):
        with self.assertRaises(BenchDataError):
            benchdata.farthest([])
        with self.assertRaises(BenchDataError):
            benchdata.least([])


class Waveforms(unittest.TestCase):
    def test_signed_codes(self):
        wave = benchdata.read_table(CASES / "cal_wave.txt")
        self.assertEqual(benchdata.signed_codes(wave), [0, -5, 18])

    def test_unfinished_calibration_fails(self):
        wave = benchdata.read_table(CASES / "cal_wave_unfinished.txt")
        with self.assertRaisesRegex(BenchDataError, "never finished"):
            benchdata.signed_codes(wave)

    def test_missing_bit_fails(self):
        wave = benchdata.read_table(CASES / "cal_wave.txt")
        del wave["code3"]
        with self.assertRaisesRegex(BenchDataError, "code3"):
            benchdata.signed_codes(wave)

    def test_margin_phase(self):
        self.assertEqual(benchdata.margin_phase([170.0, 90.0, 10.0]), [-190.0, -270.0, -350.0])
        self.assertEqual(benchdata.margin_phase([-14.0, -90.0]), [-14.0, -90.0])


if __name__ == "__main__":
    unittest.main()
