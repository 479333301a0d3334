import pathlib
import sys
import tempfile
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import crossings_table  # noqa: E402

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| gain at the gate | at least 80 | 85 | dB | ss_hot | 85 | 99 | met on the schematic |
| start-up time | at most 5 | 0.3 | us | ss_hot | 0.2 | 0.3 | met on the schematic |
| dac step | at least 0.45, at most 0.6 | 0.5 | mV | ss_hot | 0.5 | 0.5 | met on the schematic |
"""

CORNERS = "".join(f"""
[[corner]]
name = "{name}"
process = "ss"
vdd = 1.62
temp = 85
res = "high"
cap = "high"
params = {{vcath = 0.5}}
""" for name in ("ss_hot", "ff_cold", "ss_passives_low", "ff_passives_high"))

CONFIG = CORNERS + """
[[spec]]
name = "gain"
about = "gain at the gate"
figure = "headroom.gain_db"
min = 80
unit = "dB"

[[spec]]
name = "start"
about = "start-up time"
figure = "startup.start_us"
max = 5
unit = "us"

[[spec]]
name = "step"
about = "dac step"
figure = "trim.lsb_mv"
min = 0.45
max = 0.6
unit = "mV"
"""


def values(rows):
    return "row,where,value,unit,netlist\n" + "".join(f"{row},{where},{value},u,schematic\n" for row, where, value in rows)


class Worst(unittest.TestCase):
    def test_lower_bound_takes_least(self):
        self.assertEqual(crossings_table.worst([85.0, 79.0, 99.0], "at least 80"), 79.0)
        self.assertEqual(crossings_table.worst([79.0, 99.0, 85.0], "at least 80"), 79.0)

    def test_upper_bound_takes_greatest(self):
        self.assertEqual(crossings_table.worst([0.2, 7.0, 0.3], "at most 5"), 7.0)
        self.assertEqual(crossings_table.worst([7.0, 0.3, 0.2], "at most 5"), 7.0)

    def test_band_takes_nearest_edge(self):
        self.assertEqual(crossings_table.worst([0.5, 0.59, 0.47], "at least 0.45, at most 0.6"), 0.59)
        self.assertEqual(crossings_table.worst([0.46, 0.5, 0.58], "at least 0.45, at most 0.6"), 0.46)

    def test_meets(self):
        self.assertTrue(crossings_table.meets(80.0, "at least 80"))
        self.assertFalse(crossings_table.meets(79.9, "at least 80"))
        self.assertFalse(crossings_table.meets(0.61, "at least 0.45, at most 0.6"))
        with self.assertRaises(crossings_table.TableError):
            crossings_table.meets(1.0, "roughly 3")


class Whole(unittest.TestCase):
    def run_main(self, csv_text, table_text=TABLE):
        with tempfile.TemporaryDirectory() as folder:
            folder = pathlib.Path(folder)
            (folder / "values.csv").write_text(csv_text)
            (folder / "table.md").write_text(table_text)
            self.status = crossings_table.main(folder, [CONFIG], folder / "out.rst", "make crossings", "the schematics")
            return (folder / "out.rst").read_text()

    def test_miss_is_listed_and_marked(self):
        text = self.run_main(values([("gain", "ss_hot", 85), ("gain", "ff_cold", 72),
                                     ("start", "ss_hot", 0.3), ("start", "ff_cold", 0.2)]))
        self.assertIn("72 (missed)", text)
        self.assertIn("- gain at ff_cold: 72 dB", text)
        self.assertIn("make crossings", text)
        self.assertIn("- start at ss_passives_low: not run", text)
        self.assertEqual(self.status, 1)

    def test_all_met(self):
        rows = [(row, corner, value) for corner in crossings_table.CORNERS
                for row, value in (("gain", 90), ("start", 1), ("step", 0.5))]
        text = self.run_main(values(rows))
        self.assertIn("Every row shown is met at every crossing.", text)
        self.assertEqual(self.status, 0)

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(FileNotFoundError):
                crossings_table.main(folder, [CONFIG], pathlib.Path(folder) / "out.rst", "make crossings", "the schematics")

    def test_garbled_value_fails(self):
        with self.assertRaises(crossings_table.TableError):
            self.run_main(values([("gain", "ss_hot", "abc")]))

    def test_garbled_table_fails(self):
        with self.assertRaises(crossings_table.TableError):
            self.run_main(values([("gain", "ss_hot", 85)]), table_text="no table here\n")

    def test_corner_definitions_written(self):
        text = self.run_main(values([("gain", "ss_hot", 85)]))
        self.assertIn("   * - ss_passives_low\n     - ss\n     - 1.62 V", text)

    def test_missing_corner_definition_fails(self):
        with self.assertRaises(crossings_table.TableError):
            crossings_table.corner_table([CORNERS.split("[[corner]]")[1].join(["[[corner]]", ""])])

    def test_empty_run_fails(self):
        with self.assertRaises(crossings_table.TableError):
            self.run_main("row,where,value,unit,netlist\n")


if __name__ == "__main__":
    unittest.main()
