"""Figures of the calibration and scan logic's run through the stock OpenROAD flow."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

DESIGN = "sky130hd/empac_logic/base"
CORNERS = ("slow", "fast")

# Beyond this the slack is OpenSTA's infinity: no path reached the check.
NO_PATH_NS = 1e6


class FlowError(Exception):
    """The flow's reports do not hold what the figure needs."""


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text()


# ROUTING
def drc_report_count(text):
    """Violations listed in the detailed router's DRC report (empty when clean)."""
    return sum(1 for line in text.splitlines() if line.strip().startswith("violation type:"))


def route_violations(metrics_text, drc_text):
    """Routing DRC violations after the last iteration, plus nets that break the antenna rule."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics are not JSON: {error}") from None
    counts = {}
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = metrics.get(key)
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise FlowError(f"route metrics hold no count {key}")
        counts[key] = value
    drc = counts["detailedroute__route__drc_errors"]
    listed = drc_report_count(drc_text)
    if listed != drc:
        raise FlowError(f"route metrics count {drc} violations and the DRC report lists {listed}")
    return drc + counts["detailedroute__antenna__violating__nets"]


# TIMING
def worst_slack(text):
    """Worse of the setup and hold slack (ns) in a log of flow/slack.tcl, with both."""
    slacks = {}
    for kind in ("setup", "hold"):
        found = re.findall(rf"^{kind}_slack_ns (\S+)$", text, flags=re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"expected one {kind} slack, found {len(found)}")
        try:
            value = float(found[0])
        except ValueError:
            raise FlowError(f"{kind} slack is not a number: {found[0]}") from None
        if not math.isfinite(value) or abs(value) >= NO_PATH_NS:
            raise FlowError(f"{kind} slack {found[0]}: no path was timed")
        slacks[kind] = value
    return min(slacks.values()), slacks


def figures(work):
    work = Path(work)
    reports = work / "reports" / DESIGN
    logs = work / "logs" / DESIGN
    violations = route_violations(read(logs / "5_2_route.json"), read(reports / "5_route_drc.rpt"))
    slacks = {}
    for corner in CORNERS:
        slacks[corner] = worst_slack(read(work / f"slack_{corner}.log"))
    return violations, slacks


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", help="WORK_HOME of the flow run")
    args = parser.parse_args(argv)
    try:
        violations, slacks = figures(args.work)
    except FlowError as error:
        print(f"Error: {error}")
        return 1
    for corner, (_, both) in slacks.items():
        print(f"{corner} corner: setup {both['setup']:.4f} ns, hold {both['hold']:.4f} ns")
    print(f"route_violations = {violations}")
    for corner, (worst, _) in slacks.items():
        print(f"slack_{corner}_ns = {worst:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
