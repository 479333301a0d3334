import math
import pathlib
import sys
import tempfile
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
    def filter_runs(self):
        hm, hv, admittance = ladder(100, 10e6, 50e-12, 10e6, 50e-12)
        return {
            "filter_ref_v": 0.2, "filter_mid_offset_v": -2e-4, "filter_vdim_offset_v": -1e-4,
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
        values = model_bench.filter_parameters(self.filter_runs())
        # vdim sits 0.1 mV below mid through 10 Mohm, and mid 0.2 mV below the reference
        self.assertAlmostEqual(values["filter_leak_vdim_a"] / -10e-12, 1, places=4)
        self.assertAlmostEqual(values["filter_leak_mid_a"] / -10e-12, 1, places=4)
        self.assertAlmostEqual(values["filter_r2_ohm"] / 10e6, 1, places=6)

    def test_trim_offset_by_side(self):
        values = model_bench.step_parameters(self.steps())
        self.assertAlmostEqual(model_bench.trim_offset(values, 5, 0), 1e-3 + 0.5e-3 * 5)
        self.assertAlmostEqual(model_bench.trim_offset(values, -5, 1), 1e-3 - 0.6e-3 * 5 + 0.25e-3)
        self.assertAlmostEqual(model_bench.trim_offset(values, 0, -1), 0.75e-3)

    def test_bow_on_its_own_side_by_the_cube_of_the_code(self):
        values = {**model_bench.step_parameters(self.steps()), "up_bow_v": 0.1e-3, "down_bow_v": -0.04e-3,
                  "other_raw_v": -12e-3}
        self.assertAlmostEqual(model_bench.trim_offset(values, 31, 0), 1e-3 + 0.5e-3 * 31 + 0.1e-3)
        self.assertAlmostEqual(model_bench.trim_offset(values, -31, 0), 1e-3 - 0.6e-3 * 31 - 0.04e-3)
        self.assertAlmostEqual(model_bench.trim_offset(values, 16, 0), 1e-3 + 8e-3 + 0.1e-3 * (16 / 31) ** 3)
        self.assertAlmostEqual(model_bench.trim_offset(values, 2, 0, "other_raw_v"), -12e-3 + 1e-3 + 0.1e-3 * (2 / 31) ** 3)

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

    def test_switch_lines_set_every_source(self):
        lines = model_bench.switch_lines((-22, 0), (-23, 0), 1.8, 100e-9).splitlines()
        self.assertEqual(len(lines), len(model_bench.setting_levels((0, 0))))
        self.assertIn("alter @v.xdut.xseq.vmag0[pulse] = [ 0 1.8 1e-07 5e-09 5e-09 20u 40u ]", lines)
        self.assertIn("alter @v.xdut.xseq.vmag4[pulse] = [ 1.8 1.8 1e-07 5e-09 5e-09 20u 40u ]", lines)
        self.assertIn("alter @v.xdut.xseq.vcal[pulse] = [ 1.8 1.8 1e-07 5e-09 5e-09 20u 40u ]", lines)
        lines = model_bench.switch_lines((2, 0), (2, 0), 1.62, 0, cal=False).splitlines()
        self.assertIn("alter @v.xdut.xseq.vcal[pulse] = [ 0 0 0 5e-09 5e-09 20u 40u ]", lines)
        self.assertIn("alter @v.xdut.xseq.vmag1[pulse] = [ 1.62 1.62 0 5e-09 5e-09 20u 40u ]", lines)


class Decisions(unittest.TestCase):
    def values(self, raw):
        values = {"raw": raw, "half_up_v": 0.25e-3, "half_down_v": -0.25e-3}
        for bit in range(5):
            values[f"step_up{bit}_v"] = 0.5e-3 * 2 ** bit
            values[f"step_down{bit}_v"] = -0.6e-3 * 2 ** bit
        return values

    def test_codes_around_the_crossing_on_each_side(self):
        # -0.75 mV: code 1 leaves -0.25 mV, code 2 +0.25 mV
        self.assertEqual(model_bench.decision_codes(self.values(-0.75e-3), "up", "raw"), (1, 2, 3))
        # +13 mV against 0.6 mV steps: code -21 leaves +0.4 mV, -22 leaves -0.2 mV
        self.assertEqual(model_bench.decision_codes(self.values(13e-3), "down", "raw"), (-21, -22, -23))

    def test_small_offsets_past_and_before_zero_move_the_codes(self):
        # code 2 leaves only +0.05 mV, so the near codes are 3 and 4; code 1 leaves -0.45 mV
        self.assertEqual(model_bench.decision_codes(self.values(-0.95e-3), "up", "raw"), (1, 3, 4))
        # code 2 leaves -0.1 mV, too close to zero to hold the level, so the far code is 1
        self.assertEqual(model_bench.decision_codes(self.values(-1.1e-3), "up", "raw"), (1, 3, 4))

    def test_wrong_side_or_out_of_reach_fails(self):
        with self.assertRaises(model_bench.BenchError):
            model_bench.decision_codes(self.values(0.75e-3), "up", "raw")
        with self.assertRaises(model_bench.BenchError):
            model_bench.decision_codes(self.values(-0.75e-3), "down", "raw")
        with self.assertRaises(model_bench.BenchError):
            model_bench.decision_codes(self.values(-15.6e-3), "up", "raw")

    @staticmethod
    def crossing(level, threshold, own, gain, rate, delay, offset):
        return delay + gain / rate * math.log((level - own - gain * offset) / (threshold - own - gain * offset))

    def test_rate_and_delay_recovered_upwards_and_downwards(self):
        for level, offsets, rate, delay in ((0.47, (0.23e-3, 0.77e-3), 4.5e9, 40e-9),
                                            (1.34, (-0.25e-3, -0.78e-3), 5.1e9, 90e-9)):
            times = [self.crossing(level, 0.8, 0.62, 1.5e5, rate, delay, offset) for offset in offsets]
            found = model_bench.decision_fit(level, 0.8, 0.62, 1.5e5, offsets, times)
            self.assertAlmostEqual(found[0] / rate, 1, places=6)
            self.assertAlmostEqual(found[1] / delay, 1, places=6)

    def test_negative_delay_is_zero_with_the_first_crossing_kept(self):
        offsets = (0.25e-3, 0.75e-3)
        times = [self.crossing(0.47, 0.8, 0.62, 1.5e5, 4e9, -50e-9, offset) for offset in offsets]
        rate, delay = model_bench.decision_fit(0.47, 0.8, 0.62, 1.5e5, offsets, times)
        self.assertEqual(delay, 0.0)
        self.assertAlmostEqual(self.crossing(0.47, 0.8, 0.62, 1.5e5, rate, 0.0, offsets[0]) / times[0], 1, places=9)

    def test_swapped_or_inconsistent_crossings_fail(self):
        offsets = (0.25e-3, 0.75e-3)
        times = [self.crossing(0.47, 0.8, 0.62, 1.5e5, 4e9, 40e-9, offset) for offset in offsets]
        for bad_offsets, bad_times in ((offsets[::-1], times), (offsets, times[::-1]), ((0.25e-3, -0.75e-3), times),
                                       (offsets, (times[0], 0.0))):
            with self.assertRaises(model_bench.BenchError):
                model_bench.decision_fit(0.47, 0.8, 0.62, 1.5e5, bad_offsets, bad_times)
        # a level on the near side of the threshold cannot be left towards it
        with self.assertRaises(model_bench.BenchError):
            model_bench.decision_fit(0.9, 0.8, 0.62, 1.5e5, offsets, times)

    def test_inner_offset_sets_the_raw_offset_on_the_far_side(self):
        values = {"raw_offset_v": 0.2e-3, "raw_offset_minus13_v": -11.8e-3, "raw_offset_plus13_v": 12.2e-3,
                  "step_up0_v": 0.52e-3, "step_down0_v": -0.54e-3}
        slope = 24e-3 / 26e-3
        for side, target in (("up", -1.5 * 0.52e-3), ("down", 1.5 * 0.54e-3)):
            vos = model_bench.inner_offset(values, side)
            self.assertAlmostEqual((values["raw_offset_v"] + slope * vos) / target, 1, places=9)

    def test_slope_takes_the_bench_offsets_of_the_step_run(self):
        # a seed at -4 mV: the step run's bench offsets were -9 and +17 mV, so a slope taken over
        # the nominal 26 mV would read 0.92 where the parts give 0.96
        values = {"raw_offset_v": -4e-3, "raw_offset_minus13_v": -12.64e-3, "raw_offset_plus13_v": 12.32e-3,
                  "injected_minus13_v": -9e-3, "injected_plus13_v": 17e-3}
        self.assertAlmostEqual(model_bench.raw_slope(values), 24.96e-3 / 26e-3, places=9)
        shifted = {**values, "injected_minus13_v": -17e-3, "injected_plus13_v": 9e-3}
        self.assertAlmostEqual(model_bench.raw_slope(shifted), 24.96e-3 / 26e-3, places=9)
        self.assertEqual(model_bench.injected(values, "plus13"), 17e-3)
        self.assertEqual(model_bench.injected({}, "plus13"), 13e-3)

    def test_checked_operating_point_fails_where_vdim_is_off(self):
        # vdim 5 mV and 300 mV from a 200 mV reference, inside the channel's own hierarchy names
        for vdim, fails in ((0.205, False), (0.5, True)):
            deck = f"""checked operating point
.subckt core vref
vdimsrc vdim 0 {vdim}
.ends
.subckt channel vref
xcore vref core
.ends
vrefsrc vref 0 0.2
xdut vref channel
.control
set num_threads=1
{model_bench.CHECKED_OP}let held = v(xdut.xcore.vdim)
echo "held_v = $&held"
.endc
.end
"""
            with tempfile.TemporaryDirectory() as folder:
                if fails:
                    with self.assertRaises(model_bench.BenchError):
                        model_bench.simulate(pathlib.Path(folder), "checked", deck)
                else:
                    log = model_bench.simulate(pathlib.Path(folder), "checked", deck)
                    self.assertEqual(model_bench.figures(log, ("held_v",))["held_v"], vdim)

    def test_dead_bench_offset_fails(self):
        values = {"raw_offset_v": 0.2e-3, "raw_offset_minus13_v": 0.2e-3, "raw_offset_plus13_v": 0.2e-3,
                  "step_up0_v": 0.52e-3, "step_down0_v": -0.54e-3}
        with self.assertRaises(model_bench.BenchError):
            model_bench.inner_offset(values, "up")


class Worst(unittest.TestCase):
    def test_largest_in_either_order(self):
        for order in (("own", "minus13", "plus13"), ("plus13", "minus13", "own")):
            agreements = {name: {"own": 0.002, "minus13": 0.21, "plus13": 0.05}[name] for name in order}
            self.assertEqual(model_bench.worst(agreements), ("minus13", 0.21))

    def test_nothing_to_judge_fails(self):
        with self.assertRaises(model_bench.BenchError):
            model_bench.worst({})


class Decks(unittest.TestCase):
    def test_cal_deck_with_its_code_and_offset(self):
        deck = model_bench.cal_deck("head.spice", "cells.spice", -31, "alter offset\n")
        lines = deck.splitlines()
        self.assertEqual(lines[1:4], [".include head.spice", ".include cells.spice", f".include {model_bench.CELLS}"])
        self.assertIn(".param code_force5 = 1 code_force4 = 1 code_force3 = 1 code_force2 = 1 code_force1 = 1"
                      " code_force0 = 1", lines)
        self.assertEqual(lines[lines.index("tran 50n 68u 0 100n") - 1], "alter offset")
        self.assertNotIn("wrdata", deck)
        deck = model_bench.cal_deck("head.spice", "cells.spice", 21)
        self.assertIn(".param code_force5 = 0 code_force4 = 1 code_force3 = 0 code_force2 = 1 code_force1 = 0"
                      " code_force0 = 1", deck.splitlines())

    def test_changed_cal_bench_or_top_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            root = pathlib.Path(folder)
            (root / "benches").mkdir()
            (root / "spice").mkdir()
            cal = (model_bench.ROOT / "benches/cal.sp").read_text()
            (root / "benches/cal.sp").write_text(cal.replace("tran 50n 68u 0 100n", "tran 50n 70u 0 100n"))
            (root / "spice/warlume.spice").write_text("xcore vdd vss pgnd cath vref vrefn pwm atest tst out gate\n")
            original = model_bench.ROOT
            model_bench.ROOT = root
            try:
                with self.assertRaises(model_bench.BenchError):
                    model_bench.cal_deck("head.spice", "cells.spice")
                with self.assertRaises(model_bench.BenchError):
                    model_bench.channel_deck("head.spice", "cells.spice", root, "title", "", ("v(kh)",))
            finally:
                model_bench.ROOT = original

    def test_channel_deck_splits_the_joint(self):
        with tempfile.TemporaryDirectory() as folder:
            deck = model_bench.channel_deck("head.spice", "cells.spice", pathlib.Path(folder), "title", "op\n",
                                            ("v(xdut.out)",))
            top = pathlib.Path(folder, "warlume_joint.spice").read_text()
        self.assertIn("xcore vdd vss pgnd cath vref vrefn pwm atest tst out gate\n", top)
        self.assertIn("vjoint gate out dc 0 ac 0\n.ends warlume\n", top)
        self.assertIn(f".include {pathlib.Path(folder, 'warlume_joint.spice')}", deck)
        self.assertNotIn("spice/warlume.spice", deck)
        self.assertIn("save v(xdut.out)\nop\n.endc", deck)


class Recovery(unittest.TestCase):
    def entry(self, offset, samples, level=1.05):
        return {"zero_offset_v": offset, "entry_level_v": level,
                **{f"zero_{index}_v": sample for index, sample in enumerate(samples)}}

    def test_less_the_models_response_to_the_offset_left(self):
        samples = (0.98, 0.86, 0.80, 0.79)
        found = model_bench.recovery(self.entry(2e-6, samples), 3e9, 25e-9, 1e5, 0.7, 0.9)
        for sample, time, value in zip(samples, model_bench.RECOVERY_S, found):
            driven = 1e5 * 2e-6 * (1 - math.exp(-(time - 25e-9) * 3e9 / 1e5))
            self.assertAlmostEqual(value, sample - driven)
        # 0.2 V of target on a 33 us pole: close to rate x offset x time early, 1.65 mV at 0.3 us,
        # and 11.5 mV at 2 us
        self.assertAlmostEqual(samples[0] - found[0], 1.65e-3, delta=0.05e-3)
        self.assertAlmostEqual(samples[3] - found[3], 11.5e-3, delta=0.1e-3)

    def test_other_sign_adds(self):
        found = model_bench.recovery(self.entry(-2e-6, (0.98, 0.86, 0.80, 0.79)), 3e9, 25e-9, 1e5, 0.7, 0.9)
        self.assertGreater(found[3], 0.79)

    def test_settled_at_either_clamp_holds_the_entry_level(self):
        self.assertEqual(model_bench.recovery(self.entry(1e-3, (0.98, 0.9, 0.89, 0.89)), 3e9, 25e-9, 1e5, 0.7, 0.9),
                         [1.05] * 4)
        self.assertEqual(model_bench.recovery(self.entry(-1e-3, (0.8, 0.72, 0.71, 0.71)), 3e9, 25e-9, 1e5, 0.7, 0.9),
                         [1.05] * 4)


class CalTransfer(unittest.TestCase):
    FINGERS = [("x42", "sky130_fd_pr__pfet_01v8_lvt")]
    DEVICE = "@m.xdut.xcore.xreg.xea.x42.msky130_fd_pr__pfet_01v8_lvt[delvto]"

    def test_points_about_balance_and_back(self):
        lines = model_bench.cal_transfer_lines("up_outer", (23, 0), self.FINGERS, 1.8, 0.9,
                                               "up_outer_check_offset").splitlines()
        self.assertIn("alter @v.xdut.xseq.vcal[dc] = 1.8", lines)
        self.assertIn(f"let transfer_start = (-up_outer_check_offset + {model_bench.TRANSFER_V[0]}) / 0.9", lines)
        self.assertIn(f"let delvto_new = {self.DEVICE} - $transfer_start", lines)
        # each later point is reached by its distance from the one before, per the raw slope
        step = (model_bench.TRANSFER_V[1] - model_bench.TRANSFER_V[0]) / 0.9
        self.assertIn(f"let delvto_new = {self.DEVICE} - {step:.6g}", lines)
        span = (model_bench.TRANSFER_V[-1] - model_bench.TRANSFER_V[0]) / 0.9
        self.assertIn(f"let transfer_back = -$transfer_start - {span}", lines)
        self.assertEqual(lines.count("op"), len(model_bench.TRANSFER_V))
        self.assertIn("let up_outer_cmp3 = v(xdut.xcore.xreg.cmp)", lines)

    def test_near_zero_balance_takes_a_number(self):
        lines = model_bench.cal_transfer_lines("entry", (0, 0), self.FINGERS, 1.8, 0.8).splitlines()
        self.assertIn(f"let transfer_start = {model_bench.TRANSFER_V[0] / 0.8}", lines)

    def transfer(self, levels):
        return {f"entry_cmp{index}_v": level for index, level in enumerate(levels)}

    def test_slope_and_crossing_on_the_segment_that_holds_the_threshold(self):
        # 0.83 V lies between 0.82 V at +40 uV and 0.86 V at +120 uV: 0.5 V/mV, crossing at +60 uV
        entry = self.transfer((0.70, 0.78, 0.82, 0.86))
        slope, crossing = model_bench.cal_gain(entry, "entry", 0.83)
        self.assertAlmostEqual(slope, 500.0)
        self.assertAlmostEqual(crossing, 60e-6)
        # 0.74 V between -120 and -40 uV: 1 V/mV, crossing at -80 uV
        slope, crossing = model_bench.cal_gain(entry, "entry", 0.74)
        self.assertAlmostEqual(slope, 1000.0)
        self.assertAlmostEqual(crossing, -80e-6)

    def test_threshold_beyond_the_points_extends_the_end_segment(self):
        entry = self.transfer((0.70, 0.78, 0.82, 0.86))
        slope, crossing = model_bench.cal_gain(entry, "entry", 0.90)
        self.assertAlmostEqual(slope, 500.0)
        self.assertAlmostEqual(crossing, 200e-6)
        slope, crossing = model_bench.cal_gain(entry, "entry", 0.66)
        self.assertAlmostEqual(slope, 1000.0)
        self.assertAlmostEqual(crossing, -160e-6)

    def test_output_that_does_not_rise_fails(self):
        with self.assertRaises(model_bench.BenchError):
            model_bench.cal_gain(self.transfer((0.70, 0.78, 0.78, 0.86)), "entry", 0.83)
        with self.assertRaises(model_bench.BenchError):
            model_bench.cal_gain(self.transfer((0.86, 0.82, 0.78, 0.70)), "entry", 0.83)


class Entry(unittest.TestCase):
    def test_bench_offset_before_the_entry(self):
        lines = model_bench.entry_control(1.8, [("x42", "sky130_fd_pr__pfet_01v8_lvt")], -0.5e-3, 0.9).splitlines()
        self.assertEqual(lines[0], "let delvto_new = @m.xdut.xcore.xreg.xea.x42.msky130_fd_pr__pfet_01v8_lvt[delvto] - -0.0005")
        self.assertLess(lines.index("op"), lines.index("alter @v.xdut.xseq.vcal[pulse] = [ 0 1.8 100n 5n 5n 10u 20u ]"))
        self.assertTrue(any(line.startswith("meas tran entry_level find v(xdut.xcore.xreg.cmp)") for line in lines))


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
