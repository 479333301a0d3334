import pathlib
import sys
import tempfile
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "doc"))

import results  # noqa: E402

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| residual offset after calibration | at most 0.75 | 0.37 | mV | ff_hot sample 4 | 0.01 | 0.37 | met on the schematic |
| trim dac step, input-referred | at least 0.45, at most 0.6 | 0.556 | mV | tt sample 7 | 0.514 | 0.556 | met on the schematic |
"""


class TableRows(unittest.TestCase):
    def test_rows_read(self):
        rows = results.table_rows(TABLE, "case")
        self.assertEqual(len(rows), 2)
        self.assertEqual(rows[1]["Least"], "0.514")
        self.assertEqual(rows[0]["Where"], "ff_hot sample 4")

    def test_garbled_or_missing_fails(self):
        with self.assertRaises(results.ResultError):
            results.table_rows(TABLE.replace("| met on the schematic |\n| trim", "|\n| trim"), "case")
        with self.assertRaises(results.ResultError):
            results.table_rows("no table here\n", "case")
        with self.assertRaises(results.ResultError):
            results.table_rows(TABLE.replace("Where", "Place"), "case")


class Entries(unittest.TestCase):
    def test_rows_named_from_the_configuration(self):
        with tempfile.TemporaryDirectory() as folder:
            config = pathlib.Path(folder, "c.toml")
            config.write_text('[[spec]]\nname = "residual_offset"\nabout = "residual offset after calibration"\n'
                              'figure = "cal.residual_offset_mv"\nmax = 0.75\n\n'
                              '[[spec]]\nname = "trim_lsb"\nabout = "trim dac step, input-referred"\n'
                              'figure = "model.lsb_mv"\nmin = 0.45\nmax = 0.6\n')
            table = pathlib.Path(folder, "table.md")
            table.write_text(TABLE)
            rows = results.entries([(str(config), str(table))])
        self.assertEqual(rows[0]["name"], "residual_offset")
        self.assertEqual(rows[0]["worst"], "0.37 mV")
        self.assertEqual(rows[1]["worst"], "0.514 to 0.556 mV")
        self.assertEqual(rows[0]["source"], results.DEFAULT_SOURCE)
        self.assertEqual(rows[1]["source"], results.SOURCES["model"])

    def test_source_by_figure_then_bench(self):
        self.assertEqual(results.source("logic.failures"), results.SOURCES["logic.failures"])
        self.assertEqual(results.source("model.code_difference"), results.SOURCES["model"])
        self.assertEqual(results.source("cal.residual_offset_mv"), results.DEFAULT_SOURCE)

    def test_unknown_row_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            config = pathlib.Path(folder, "c.toml")
            config.write_text('[[spec]]\nname = "x"\nabout = "other"\nfigure = "cal.x"\nmax = 1\n')
            table = pathlib.Path(folder, "table.md")
            table.write_text(TABLE)
            with self.assertRaises(results.ResultError):
                results.entries([(str(config), str(table))])


class Readme(unittest.TestCase):
    def test_block_replaced(self):
        text = f"head\n{results.START}\nold\n{results.END}\ntail\n"
        self.assertEqual(results.replace_block(text, "new\n"), f"head\n{results.START}\nnew\n{results.END}\ntail\n")

    def test_missing_markers_fail(self):
        with self.assertRaises(results.ResultError):
            results.replace_block("no markers\n", "new\n")


if __name__ == "__main__":
    unittest.main()
