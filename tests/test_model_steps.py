import pathlib
import re
import subprocess
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODEL = ROOT / "build/model/warlume_model_cal_tb.vvp"
CASES = sorted((ROOT / "tests/cases/model_runs").glob("*.txt"))
NOMINAL_STEP_V = 0.5e-3
LIMIT_MV = 0.3

# each offset: the suffix of its figures, the parameter that holds its raw offset, and its forced code
OFFSETS = {
    "own": ("", "raw_offset_v", 31),
    "minus13": ("_minus13", "raw_offset_minus13_v", 31),
    "plus13": ("_plus13", "raw_offset_plus13_v", -31),
}
INJECTED = ("minus13", "plus13")


def model(parameters, offset):
    """The model's held code, residual and offset at the forced code after calibration."""
    _, raw, forced = OFFSETS[offset]
    done = subprocess.run(["vvp", "-n", str(MODEL), f"+params={parameters}", "+mode=cal", f"+raw={raw}",
                           f"+forced={forced}"], capture_output=True, text=True)
    found = dict(re.findall(r"^(code|residual_mv|forced_offset_mv) = (\S+)$", done.stdout, re.M))
    if done.returncode != 0 or len(found) != 3:
        raise AssertionError(f"the model failed on {parameters} at the {offset} offset")
    return int(found["code"]), float(found["residual_mv"]), float(found["forced_offset_mv"])


def transistor(text, offset):
    """The transistors' held code, residual and offset at the forced code."""
    suffix = OFFSETS[offset][0]
    names = (f"transistor_code{suffix}", f"transistor_residual_mv{suffix}", f"transistor_forced_offset_mv{suffix}")
    values = [float(re.search(rf"^{name} (\S+)$", text, re.M).group(1)) for name in names]
    return int(values[0]), values[1], values[2]


def misses(parameters, text, offset):
    """The row figures by which the model misses the transistors: code, residual and forced offset."""
    found, wanted = model(parameters, offset), transistor(text, offset)
    return found[0] != wanted[0], abs(found[1] - wanted[1]), abs(found[2] - wanted[2])


def fails(miss):
    return miss[0] or miss[1] > LIMIT_MV or miss[2] > LIMIT_MV


def corner(case):
    return case.name.split("_sample")[0].removesuffix(".txt")


def nominal_steps(text):
    """The same part with the design's steps in place of the measured ones, and no bow."""
    lines = []
    for line in text.splitlines():
        match = re.match(r"^step_(up|down)(\d)_v ", line)
        if match:
            sign = 1 if match.group(1) == "up" else -1
            line = f"step_{match.group(1)}{match.group(2)}_v {sign * NOMINAL_STEP_V * 2 ** int(match.group(2)):.6e}"
        elif line.startswith(("half_up_v ", "half_down_v ")):
            line = f"{line.split()[0]} {(0.5 if line.startswith('half_up') else -0.5) * NOMINAL_STEP_V:.6e}"
        elif line.startswith(("up_bow_v ", "down_bow_v ")):
            line = f"{line.split()[0]} 0"
        lines.append(line)
    return "\n".join(lines) + "\n"


def inner_rates(text):
    """The same part with each side's slew rate near code 0 used at every code."""
    rates = dict(re.findall(r"^(up|down)_inner_rate (\S+)$", text, re.M))
    return re.sub(r"^(up|down)_outer_rate \S+$", lambda match: f"{match.group(1)}_outer_rate {rates[match.group(1)]}",
                  text, flags=re.M)


def rewritten(rewrite, offsets):
    """Every case's misses with its parameters rewritten, by case and offset."""
    found = {}
    with tempfile.TemporaryDirectory() as folder:
        for case in CASES:
            copy = pathlib.Path(folder, case.name)
            copy.write_text(rewrite(case.read_text()))
            for offset in offsets:
                found[case, offset] = misses(copy, case.read_text(), offset)
    return found


class MeasuredSteps(unittest.TestCase):
    def test_cases_present(self):
        self.assertGreaterEqual(len(CASES), 12)
        self.assertEqual(sorted({corner(case) for case in CASES}), ["ff_hot", "ss_cold", "tt"])
        self.assertTrue(MODEL.is_file(), "make model first")

    def test_model_meets_the_transistors_at_every_offset(self):
        for case in CASES:
            for offset in OFFSETS:
                with self.subTest(case=case.name, offset=offset):
                    code, residual, forced = misses(case, case.read_text(), offset)
                    self.assertFalse(code)
                    self.assertLess(residual, LIMIT_MV)
                    self.assertLess(forced, LIMIT_MV)

    def test_model_on_nominal_steps_fails_the_rows_at_every_corner(self):
        # at the injected offsets the search ends near code 23, where 0.5 mV steps hold another code
        found = rewritten(nominal_steps, INJECTED)
        for name in ("ff_hot", "ss_cold", "tt"):
            with self.subTest(corner=name):
                self.assertTrue(any(fails(miss) for (case, _), miss in found.items() if corner(case) == name))

    # a listed miss: since the clamps' window sets the output's dynamics in calibration, the rates near
    # code 0 and near full code differ by about 20 % and hold the same codes at every recorded offset
    @unittest.expectedFailure
    def test_model_with_the_rates_near_code_0_at_full_code_fails_the_code_row(self):
        found = rewritten(inner_rates, INJECTED)
        self.assertTrue(any(miss[0] for miss in found.values()),
                        "every injected case holds the transistors' code with the rates near code 0")

    def test_nominal_steps_replace_every_step(self):
        text = "step_up3_v 4.2e-03\nstep_down0_v -5.3e-04\nhalf_down_v -2.6e-04\nup_bow_v 1e-4\nraw_offset_v 1e-3\n"
        self.assertEqual(nominal_steps(text),
                         "step_up3_v 4.000000e-03\nstep_down0_v -5.000000e-04\nhalf_down_v -2.500000e-04\n"
                         "up_bow_v 0\nraw_offset_v 1e-3\n")

    def test_inner_rates_replace_the_outer_ones_on_their_own_side(self):
        text = "up_inner_rate 3e9\nup_outer_rate 4.5e9\ndown_inner_rate 3.4e9\ndown_outer_rate 5.1e9\n"
        self.assertEqual(inner_rates(text),
                         "up_inner_rate 3e9\nup_outer_rate 3e9\ndown_inner_rate 3.4e9\ndown_outer_rate 3.4e9\n")


if __name__ == "__main__":
    unittest.main()
