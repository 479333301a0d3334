import contextlib
import io
import json
import pathlib
import shutil
import sys
import tempfile
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "flow"))

import flow_figures  # noqa: E402

ROUTE_VIOLATION = """  violation type: Short
    srcs: net_a net_b
    bbox = ( 10.1, 20.2 ) - ( 10.3, 20.4 ) on Layer met1
"""


def make_run(folder, drc_errors=0, listed=0, antenna_nets=0, klayout="0", slow=(596.7, 0.8), fast=(598.7, 0.19)):
    reports = folder / "reports" / flow_figures.STAGE
    logs = folder / "logs" / flow_figures.STAGE
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    metrics = {"detailedroute__route__drc_errors": drc_errors, "detailedroute__antenna__violating__nets": antenna_nets}
    (logs / "5_2_route.json").write_text(json.dumps(metrics))
    (reports / "5_route_drc.rpt").write_text(ROUTE_VIOLATION * listed)
    (reports / "drt_antennas.log").write_text("")
    (reports / "6_drc_count.rpt").write_text(f"{klayout}\n")
    (reports / "6_drc.lyrdb").write_text("<?xml version=\"1.0\" encoding=\"utf-8\"?>\n<report-database>\n</report-database>\n")
    for corner, (setup, hold) in (("slow", slow), ("fast", fast)):
        (folder / f"timing_{corner}.log").write_text(
            f"OpenROAD\nslack {corner} setup {setup:.4f} hold\nslack {corner} hold {hold:.4f} reg_a/D\n")
    return reports, logs


def run(folder):
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        status = flow_figures.main(["flow_figures.py", str(folder)])
    return status, out.getvalue()


class Figures(unittest.TestCase):
    def setUp(self):
        self.folder = pathlib.Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)

    def test_clean_run(self):
        make_run(self.folder)
        self.assertEqual(run(self.folder), (0, "violations = 0\nworst_slack_ns = 0.1900\n"))

    def test_every_kind_of_violation_adds_up(self):
        make_run(self.folder, drc_errors=3, listed=3, antenna_nets=2, klayout="4", fast=(598.7, -0.05))
        self.assertEqual(run(self.folder), (0, "violations = 9\nworst_slack_ns = -0.0500\n"))

    def test_router_list_longer_than_its_metric(self):
        make_run(self.folder, drc_errors=1, listed=2)
        self.assertEqual(run(self.folder)[1].splitlines()[0], "violations = 2")

    def test_setup_at_slow_can_be_worst(self):
        make_run(self.folder, slow=(-1.25, 0.8))
        self.assertEqual(run(self.folder)[1].splitlines()[1], "worst_slack_ns = -1.2500")

    def assert_fails(self):
        status, out = run(self.folder)
        self.assertNotEqual(status, 0)
        self.assertEqual(out, "")

    def test_missing_klayout_count(self):
        reports, _ = make_run(self.folder)
        (reports / "6_drc_count.rpt").unlink()
        self.assert_fails()

    def test_garbled_klayout_count(self):
        make_run(self.folder, klayout="n/a")
        self.assert_fails()

    def test_missing_route_report(self):
        reports, _ = make_run(self.folder)
        (reports / "5_route_drc.rpt").unlink()
        self.assert_fails()

    def test_missing_antenna_report(self):
        reports, _ = make_run(self.folder)
        (reports / "drt_antennas.log").unlink()
        self.assert_fails()

    def test_metric_missing(self):
        _, logs = make_run(self.folder)
        (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": 0}))
        self.assert_fails()

    def test_metric_not_a_count(self):
        _, logs = make_run(self.folder)
        metrics = {"detailedroute__route__drc_errors": "0", "detailedroute__antenna__violating__nets": 0}
        (logs / "5_2_route.json").write_text(json.dumps(metrics))
        self.assert_fails()

    def test_hold_slack_missing(self):
        make_run(self.folder)
        (self.folder / "timing_fast.log").write_text("slack fast setup 598.7000 hold\n")
        self.assert_fails()

    def test_slack_given_twice(self):
        make_run(self.folder)
        with open(self.folder / "timing_slow.log", "a") as log:
            log.write("slack slow hold 0.9000 reg_b/D\n")
        self.assert_fails()

    def test_slack_not_a_number(self):
        make_run(self.folder)
        (self.folder / "timing_slow.log").write_text("slack slow setup nan hold\nslack slow hold 0.8 reg_a/D\n")
        self.assert_fails()

    def test_other_corner_in_log(self):
        make_run(self.folder)
        (self.folder / "timing_slow.log").write_text("slack fast setup 1.0 hold\nslack fast hold 0.8 reg_a/D\n")
        self.assert_fails()

    def test_missing_timing_log(self):
        make_run(self.folder)
        (self.folder / "timing_fast.log").unlink()
        self.assert_fails()

    def test_empty_folder(self):
        self.assert_fails()


if __name__ == "__main__":
    unittest.main()
