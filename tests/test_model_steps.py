import pathlib
import re
import subprocess
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODEL = ROOT / "build/model/warlume_model_cal_tb.vvp"
CASES = sorted((ROOT / "tests/cases/model_runs").glob("*.txt"))
NOMINAL_STEP_V = 0.5e-3


FORCED_CODE = 31
LIMIT_MV = 0.3


def model(parameters):
    """The model's held code and its offset at the full-scale code forced after calibration."""
    done = subprocess.run(["vvp", "-n", str(MODEL), f"+params={parameters}", "+mode=cal", f"+forced={FORCED_CODE}"],
                          capture_output=True, text=True)
    code = re.search(r"^code = (-?\d+)$", done.stdout, re.M)
    forced = re.search(r"^forced_offset_mv = (\S+)$", done.stdout, re.M)
    if done.returncode != 0 or not code or not forced:
        raise AssertionError(f"the model failed on {parameters}")
    return int(code.group(1)), float(forced.group(1))


def held_code(parameters):
    return model(parameters)[0]


def transistor(text, name):
    return float(re.search(rf"^{name} (\S+)$", text, re.M).group(1))


def transistor_code(text):
    return int(transistor(text, "transistor_code"))


def nominal_steps(text):
    """The same part with the design's steps in place of the measured ones."""
    lines = []
    for line in text.splitlines():
        match = re.match(r"^step_(up|down)(\d)_v ", line)
        if match:
            sign = 1 if match.group(1) == "up" else -1
            line = f"step_{match.group(1)}{match.group(2)}_v {sign * NOMINAL_STEP_V * 2 ** int(match.group(2)):.6e}"
        elif line.startswith(("half_up_v ", "half_down_v ")):
            line = f"{line.split()[0]} {(0.5 if line.startswith('half_up') else -0.5) * NOMINAL_STEP_V:.6e}"
        lines.append(line)
    return "\n".join(lines) + "\n"


class MeasuredSteps(unittest.TestCase):
    def test_cases_present(self):
        self.assertGreaterEqual(len(CASES), 12)
        self.assertTrue(MODEL.is_file(), "make model first")

    def test_model_holds_the_transistors_code(self):
        for case in CASES:
            with self.subTest(case=case.name):
                self.assertEqual(held_code(case), transistor_code(case.read_text()))

    def test_model_meets_the_transistors_forced_offset(self):
        for case in CASES:
            with self.subTest(case=case.name):
                forced = model(case)[1]
                self.assertLess(abs(forced - transistor(case.read_text(), "transistor_forced_offset_mv")), LIMIT_MV)

    def test_model_on_nominal_steps_fails_the_row_at_every_corner(self):
        # the held codes of these seeds are small, where a nominal step holds the same code, so the
        # full-scale code forced after calibration is where the measured steps show; a seed whose steps
        # average the nominal one passes, and the row fails at a corner where any seed misses
        misses = {}
        with tempfile.TemporaryDirectory() as folder:
            for case in CASES:
                copy = pathlib.Path(folder, case.name)
                copy.write_text(nominal_steps(case.read_text()))
                forced = model(copy)[1]
                corner = case.name.split("_sample")[0].removesuffix(".txt")
                miss = abs(forced - transistor(case.read_text(), "transistor_forced_offset_mv"))
                misses[corner] = max(misses.get(corner, 0.0), miss)
        self.assertEqual(sorted(misses), ["ff_hot", "ss_cold", "tt"])
        for corner, miss in misses.items():
            with self.subTest(corner=corner):
                self.assertGreater(miss, LIMIT_MV)

    def test_nominal_steps_replace_every_step(self):
        text = "step_up3_v 4.2e-03\nstep_down0_v -5.3e-04\nhalf_down_v -2.6e-04\nraw_offset_v 1e-3\n"
        self.assertEqual(nominal_steps(text),
                         "step_up3_v 4.000000e-03\nstep_down0_v -5.000000e-04\nhalf_down_v -2.500000e-04\n"
                         "raw_offset_v 1e-3\n")


if __name__ == "__main__":
    unittest.main()
