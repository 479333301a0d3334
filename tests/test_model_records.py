import pathlib
import sys
import tempfile
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))

import records  # noqa: E402


class Figures(unittest.TestCase):
    def test_named_values(self):
        text = "vdim_ripple_uv = 60.04\nother = 1\nvdim_mean_error_uv = -0.13\n"
        self.assertEqual(records.figures(text, ("vdim_ripple_uv", "vdim_mean_error_uv")),
                         {"vdim_ripple_uv": 60.04, "vdim_mean_error_uv": -0.13})

    def test_missing_or_garbled_fails(self):
        with self.assertRaises(records.RecordError):
            records.figures("vdim_ripple_uv = 60\n", ("vdim_ripple_uv", "vdim_mean_error_uv"))
        with self.assertRaises(records.RecordError):
            records.figures("vdim_ripple_uv = 6o\n", ("vdim_ripple_uv",))


class ParameterSets(unittest.TestCase):
    def test_runs_found_by_label(self):
        with tempfile.TemporaryDirectory() as folder:
            for label in ("tt", "ss_cold_sample_2"):
                path = pathlib.Path(folder, "spec/model", label)
                path.mkdir(parents=True)
                (path / "model_parameters.txt").write_text("vref_v 0.2\n")
            sets = records.parameter_sets(pathlib.Path(folder))
            self.assertEqual(sorted(sets), ["ss_cold_sample_2", "tt"])

    def test_no_runs_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(records.RecordError):
                records.parameter_sets(pathlib.Path(folder))


class Supply(unittest.TestCase):
    def test_parameter_values_skip_comments(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder, "model_parameters.txt")
            path.write_text("# generated\nvref_v 0.2\nfilter_c2_f 5.1e-11\n")
            self.assertEqual(records.parameter_values(path), {"vref_v": 0.2, "filter_c2_f": 5.1e-11})

    def test_deck_takes_the_run_netlists(self):
        deck = records.supply_deck(pathlib.Path("/runs/spec/model/tt"), 5.1e-11)
        self.assertIn(".include /runs/spec/model/tt/header.spice\n", deck)
        self.assertIn(".include /runs/spec/model/tt/cells.spice\n", deck)
        self.assertIn(".param c_filter = 5.100000e-11\n", deck)
        self.assertNotIn("$ROOT", deck)
        self.assertTrue(deck.endswith(".end\n"))

    def test_missing_netlists_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            run = pathlib.Path(folder, "spec/model/tt")
            run.mkdir(parents=True)
            (run / "model_parameters.txt").write_text("filter_c2_f 5.1e-11\n")
            spiceinit = pathlib.Path(folder, ".spiceinit")
            spiceinit.write_text("set num_threads=1\n")
            with self.assertRaises(records.RecordError):
                records.supply_coupling("tt", run / "model_parameters.txt", spiceinit, pathlib.Path(folder, "out"))


class Table(unittest.TestCase):
    def test_columns_padded(self):
        text = records.table([("tt", "0.412")], ("run", "worst residual (mV)"))
        lines = text.splitlines()
        self.assertEqual(lines[0], "=== ===================")
        self.assertEqual(lines[3], "tt  0.412")


if __name__ == "__main__":
    unittest.main()


class FirstRun(unittest.TestCase):
    def test_nominal_before_sample(self):
        sets = {"tt": "a", "tt_sample_1": "b", "ss_cold_sample_1": "c", "ss_cold_sample_2": "d"}
        self.assertEqual(records.first_run(sets, "tt"), "a")
        self.assertEqual(records.first_run(sets, "ss_cold"), "c")
        with self.assertRaises(records.RecordError):
            records.first_run(sets, "ff_hot")
