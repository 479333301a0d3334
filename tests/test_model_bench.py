import cmath
import math
import pathlib
import sys
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import model_bench  # noqa: E402


def ladder(frequency, r1, c1, r2, c2):
    s = 2j * math.pi * frequency
    d = 1 + s * (r1 * c1 + r1 * c2 + r2 * c2) + s * s * r1 * c1 * r2 * c2
    return (1 + s * r2 * c2) / d, 1 / d, s * (c1 + c2 + s * r2 * c1 * c2) / d


class FilterSections(unittest.TestCase):
    def test_unequal_sections_recovered(self):
        values = (10e6, 50e-12, 12e6, 40e-12)
        hm, hv, admittance = ladder(100, *values)
        for found, expected in zip(model_bench.filter_sections(100, hm, hv, admittance), values):
            self.assertAlmostEqual(found / expected, 1, places=6)

    def test_sections_swapped_are_told_apart(self):
        hm, hv, admittance = ladder(100, 12e6, 40e-12, 10e6, 50e-12)
        r1, c1, r2, c2 = model_bench.filter_sections(100, hm, hv, admittance)
        self.assertAlmostEqual(r1 / 12e6, 1, places=6)
        self.assertAlmostEqual(c2 / 50e-12, 1, places=6)

    def test_other_frequency(self):
        hm, hv, admittance = ladder(330, 8e6, 60e-12, 10e6, 45e-12)
        r1, c1, r2, c2 = model_bench.filter_sections(330, hm, hv, admittance)
        self.assertAlmostEqual(r1 * c1 / (8e6 * 60e-12), 1, places=6)

    def test_response_of_no_ladder_fails(self):
        with self.assertRaises(model_bench.BenchError):
            model_bench.filter_sections(100, 1 + 0j, 1 + 0j, 0j)
        with self.assertRaises(model_bench.BenchError):
            model_bench.filter_sections(100, 1 + 0.1j, 1 + 0.1j, 1e-8 + 0j)


class Parameters(unittest.TestCase):
    def block(self):
        hm, hv, admittance = ladder(100, 10e6, 50e-12, 10e6, 50e-12)
        return {
            "filter_ref_v": 0.2, "filter_mid_offset_v": -2e-4, "filter_vdim_offset_v": -1e-4,
            "ea_gain": 1e5, "filter_frequency_hz": 100,
            "filter_hm_re": hm.real, "filter_hm_im": hm.imag, "filter_hv_re": hv.real, "filter_hv_im": hv.imag,
            "filter_current_re": admittance.real, "filter_current_im": admittance.imag,
        }

    def steps(self):
        steps = {"offset_code0_v": 1e-3, "offset_half_up_v": 1.25e-3, "offset_half_down_v": 0.75e-3}
        for bit in range(5):
            steps[f"offset_up{bit}_v"] = 1e-3 + 0.5e-3 * 2 ** bit
            steps[f"offset_down{bit}_v"] = 1e-3 - 0.6e-3 * 2 ** bit
        return steps

    def test_steps_against_code_zero(self):
        values = model_bench.step_parameters(self.steps())
        self.assertAlmostEqual(values["raw_offset_v"], 1e-3)
        self.assertAlmostEqual(values["step_up3_v"], 4e-3)
        self.assertAlmostEqual(values["step_down4_v"], -9.6e-3)
        self.assertAlmostEqual(values["half_up_v"], 0.25e-3)
        self.assertAlmostEqual(values["half_down_v"], -0.25e-3)

    def test_leakage_into_each_node(self):
        values = model_bench.part_parameters(self.block())
        # vdim sits 0.1 mV below mid through 10 Mohm, and mid 0.2 mV below the reference
        self.assertAlmostEqual(values["filter_leak_vdim_a"] / -10e-12, 1, places=4)
        self.assertAlmostEqual(values["filter_leak_mid_a"] / -10e-12, 1, places=4)

    def test_trim_offset_by_side(self):
        values = model_bench.step_parameters(self.steps())
        self.assertAlmostEqual(model_bench.trim_offset(values, 5, 0), 1e-3 + 0.5e-3 * 5)
        self.assertAlmostEqual(model_bench.trim_offset(values, -5, 1), 1e-3 - 0.6e-3 * 5 + 0.25e-3)
        self.assertAlmostEqual(model_bench.trim_offset(values, 0, -1), 0.75e-3)

    def test_entry_settings_smallest_positive_then_next(self):
        values = model_bench.step_parameters(self.steps())
        first, second = model_bench.entry_settings(values)
        # -2 with the half cell up leaves 1 - 1.2 + 0.25 = 0.05 mV; -1 with it down leaves 0.15 mV,
        # within 0.6 of a half step, so the second is -1 alone at 0.4 mV
        self.assertEqual(first, (-2, 1))
        self.assertEqual(second, (-1, 0))

    def test_setting_lines(self):
        lines = model_bench.setting_lines((-5, 1), 1.8, cal=True).splitlines()
        self.assertIn("alter @v.xdut.xseq.vpol[dc] = 1.8", lines)
        self.assertIn("alter @v.xdut.xseq.vmag2[dc] = 1.8", lines)
        self.assertIn("alter @v.xdut.xseq.vmag1[dc] = 0", lines)
        self.assertIn("alter @v.xdut.xseq.vmag0[dc] = 1.8", lines)
        self.assertIn("alter @v.xdut.xseq.vhalf[dc] = 1.8", lines)
        self.assertIn("alter @v.xdut.xseq.vhpol[dc] = 0", lines)
        self.assertIn("alter @v.xdut.xseq.vcal[dc] = 1.8", lines)
        lines = model_bench.setting_lines((3, -1), 1.62).splitlines()
        self.assertIn("alter @v.xdut.xseq.vpol[dc] = 0", lines)
        self.assertIn("alter @v.xdut.xseq.vhpol[dc] = 1.62", lines)
        self.assertIn("alter @v.xdut.xseq.vhold[dc] = 0", lines)
        self.assertIn("alter @v.xdut.xseq.vbias[dc] = 1.62", lines)


class Ramp(unittest.TestCase):
    def entry(self, rate=3e9, delay=0.25e-6, level=0.5, first=0.1e-3, second=0.35e-3):
        def at(offset, time):
            return level + rate * offset * (time - delay)
        return {
            "first_offset_v": first, "second_offset_v": second, "cmp_high_v": 1.4,
            "first_early_v": at(first, 0.3e-6), "first_late_v": at(first, 0.6e-6),
            "second_early_v": at(second, 0.3e-6), "second_late_v": at(second, 0.6e-6),
        }

    def test_known_ramp(self):
        rate, delay, level = model_bench.ramp(self.entry())
        self.assertAlmostEqual(rate / 3e9, 1, places=6)
        self.assertAlmostEqual(delay / 0.25e-6, 1, places=6)
        self.assertAlmostEqual(level, 0.5, places=6)

    def test_other_ramp(self):
        rate, delay, level = model_bench.ramp(self.entry(rate=1.5e9, delay=0.1e-6, level=0.42))
        self.assertAlmostEqual(rate / 1.5e9, 1, places=6)
        self.assertAlmostEqual(level, 0.42, places=6)

    def test_offsets_swapped_fail(self):
        entry = self.entry()
        entry["first_offset_v"], entry["second_offset_v"] = entry["second_offset_v"], entry["first_offset_v"]
        with self.assertRaises(model_bench.BenchError):
            model_bench.ramp(entry)

    def test_saturated_entry_fails(self):
        with self.assertRaises(model_bench.BenchError):
            model_bench.ramp(self.entry(rate=2e10))


class Reach(unittest.TestCase):
    def test_full_range_passes(self):
        model_bench.check_reach(-16.1, 16.3)

    def test_short_or_dead_range_fails_on_either_side(self):
        for low, high in ((-16.1, 8.0), (-8.0, 16.3), (0.0, 0.0)):
            with self.assertRaises(model_bench.BenchError):
                model_bench.check_reach(low, high)


class Figures(unittest.TestCase):
    def test_last_value_of_each_name(self):
        log = "a = 1\nnoise\nb = 2.5e-3\na = 3\n"
        self.assertEqual(model_bench.figures(log, ("a", "b")), {"a": 3.0, "b": 2.5e-3})

    def test_missing_name_fails(self):
        with self.assertRaises(model_bench.BenchError):
            model_bench.figures("a = 1\n", ("a", "b"))

    def test_garbled_value_fails(self):
        with self.assertRaises(model_bench.BenchError):
            model_bench.figures("a = 1\nb = 0.2x\n", ("a", "b"))
        with self.assertRaises(model_bench.BenchError):
            model_bench.figures("a = nan\n", ("a",))
        with self.assertRaises(model_bench.BenchError):
            model_bench.figures("a = \n", ("a",))


if __name__ == "__main__":
    unittest.main()
