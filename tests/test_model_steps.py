import pathlib
import re
import subprocess
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODEL = ROOT / "build/model/warlume_model_cal_tb.vvp"
CASES = sorted((ROOT / "tests/cases/model_runs").glob("*.txt"))
NOMINAL_STEP_V = 0.5e-3


def held_code(parameters):
    done = subprocess.run(["vvp", "-n", str(MODEL), f"+params={parameters}", "+mode=cal"],
                          capture_output=True, text=True)
    match = re.search(r"^code = (-?\d+)$", done.stdout, re.M)
    if done.returncode != 0 or not match:
        raise AssertionError(f"the model failed on {parameters}")
    return int(match.group(1))


def transistor_code(text):
    return int(re.search(r"^transistor_code (-?\d+)$", text, re.M).group(1))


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

    def test_model_on_nominal_steps_holds_another_code(self):
        differing = 0
        with tempfile.TemporaryDirectory() as folder:
            for case in CASES:
                copy = pathlib.Path(folder, case.name)
                copy.write_text(nominal_steps(case.read_text()))
                differing += held_code(copy) != transistor_code(case.read_text())
        self.assertGreater(differing, 0)

    def test_nominal_steps_replace_every_step(self):
        text = "step_up3_v 4.2e-03\nstep_down0_v -5.3e-04\nhalf_down_v -2.6e-04\nraw_offset_v 1e-3\n"
        self.assertEqual(nominal_steps(text),
                         "step_up3_v 4.000000e-03\nstep_down0_v -5.000000e-04\nhalf_down_v -2.500000e-04\n"
                         "raw_offset_v 1e-3\n")


if __name__ == "__main__":
    unittest.main()
