#!/usr/bin/env python3
"""Read the flow's reports and the timing logs of a run folder, and print violations and worst slack."""

import json
import math
import re
import sys
from pathlib import Path

STAGE = "sky130hd/warlume_cal/base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
SLACK_LINE = re.compile(r"^slack (\S+) (\S+) (\S+) (\S+)$", re.M)


class Unreadable(Exception):
    pass


def read_text(path):
    try:
        return path.read_text()
    except OSError as error:
        raise Unreadable(f"no report {path}: {error.strerror}") from None


def count(value, where):
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise Unreadable(f"{where} is not a count: {value!r}")
    return value


def routing_violations(work):
    reports = work / "reports" / STAGE
    metrics_path = work / "logs" / STAGE / "5_2_route.json"
    try:
        metrics = json.loads(read_text(metrics_path))
    except json.JSONDecodeError as error:
        raise Unreadable(f"{metrics_path} is not JSON: {error}") from None
    found = {}
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        if key not in metrics:
            raise Unreadable(f"{metrics_path} has no {key}")
        found[key] = count(metrics[key], f"{key} in {metrics_path}")

    # the router's list and its metric, whichever is larger, and the antenna report must exist
    listed = len(re.findall(r"^\s*violation type:", read_text(reports / "5_route_drc.rpt"), re.M))
    routed = max(found["detailedroute__route__drc_errors"], listed)
    read_text(reports / "drt_antennas.log")

    drc_text = read_text(reports / "6_drc_count.rpt").strip()
    if not re.fullmatch(r"\d+", drc_text):
        raise Unreadable(f"{reports / '6_drc_count.rpt'} holds no count: {drc_text[:40]!r}")
    if "<report-database>" not in read_text(reports / "6_drc.lyrdb"):
        raise Unreadable(f"{reports / '6_drc.lyrdb'} is not a KLayout report")

    parts = {"routing": routed, "antenna": found["detailedroute__antenna__violating__nets"], "klayout": int(drc_text)}
    return sum(parts.values()), parts


def slacks(work):
    found = {}
    for corner in CORNERS:
        path = work / f"timing_{corner}.log"
        for name, check, value, endpoint in SLACK_LINE.findall(read_text(path)):
            if name != corner or check not in CHECKS:
                raise Unreadable(f"{path} has a slack of {name} {check}")
            if (corner, check) in found:
                raise Unreadable(f"{path} gives {check} slack twice")
            try:
                slack = float(value)
            except ValueError:
                raise Unreadable(f"{path} has an unreadable {check} slack {value!r}") from None
            if not math.isfinite(slack):
                raise Unreadable(f"{path} has a {check} slack of {value}")
            found[corner, check] = (slack, endpoint)
        for check in CHECKS:
            if (corner, check) not in found:
                raise Unreadable(f"{path} gives no {check} slack")
    return found


def main(argv):
    if len(argv) != 2:
        print("usage: flow_figures.py WORK_FOLDER", file=sys.stderr)
        return 2
    work = Path(argv[1])
    try:
        violations, parts = routing_violations(work)
        found = slacks(work)
    except Unreadable as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1

    (corner, check), (worst, endpoint) = min(found.items(), key=lambda item: item[1][0])
    print(f"flow_figures: violations from routing {parts['routing']}, antenna {parts['antenna']}, "
          f"klayout {parts['klayout']}", file=sys.stderr)
    print(f"flow_figures: worst slack {worst:.4f} ns, {check} at {corner}, endpoint {endpoint}", file=sys.stderr)
    print(f"violations = {violations}")
    print(f"worst_slack_ns = {worst:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
