#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# kflogic.py  slack and violations of the logic's flow
# ---------------------------------------------------------------------------
"""Figures of the OpenROAD flow of kf_cal.

The flow's last step writes reports/.../6_corners.rpt, the worst endpoint of
every path group for setup and for hold at each library corner, from
flow/corners.tcl. The detailed router and the final report leave their
counts in the metrics files 5_2_route.json and 6_report.json. A missing
report, a missing count, a section without a slack or any line that is not
understood raises an error and exits non-zero.
"""

import argparse
import json
import math
import os
import re
import sys

SECTION = re.compile(r"^== (setup|hold) (\w+)$")
GROUP = re.compile(r"^(max_delay/setup|min_delay/hold) group .+$")
NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
ENDPOINT = re.compile(rf"^(?:(.*\S)\s+)?({NUMBER})\s+({NUMBER})\s+({NUMBER}) \((MET|VIOLATED)\)$")
HEADINGS = (re.compile(r"^Required\s+Actual$"), re.compile(r"^Endpoint\s+Delay\s+Delay\s+Slack$"),
            re.compile(r"^-+$"))

# route errors, antenna nets and electrical limits, each a count
VIOLATION_KEYS = (
    ("5_2_route.json", "detailedroute__route__drc_errors"),
    ("5_2_route.json", "detailedroute__antenna__violating__nets"),
    ("6_report.json", "finish__timing__drv__max_slew"),
    ("6_report.json", "finish__timing__drv__max_cap"),
    ("6_report.json", "finish__timing__drv__max_fanout"),
)


class FlowError(Exception):
    pass


# ---------------------------------------------------------------------------
# Corner report
# ---------------------------------------------------------------------------
def corner_slacks(text):
    """{(check, corner): worst slack in ns} from the text of 6_corners.rpt."""
    slacks = {}
    section = None
    name_pending = False
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line:
            continue
        heading = SECTION.match(line)
        if heading:
            section = (heading[1], heading[2])
            if section in slacks:
                raise FlowError(f"line {number}: section {line} given twice")
            slacks[section] = []
            name_pending = False
            continue
        if section is None:
            raise FlowError(f"line {number}: text before the first section: {line[:60]}")
        if GROUP.match(line) or any(pattern.match(line) for pattern in HEADINGS):
            continue
        endpoint = ENDPOINT.match(line)
        if endpoint:
            if not endpoint[1] and not name_pending:
                raise FlowError(f"line {number}: slack without an endpoint: {line[:60]}")
            slack = float(endpoint[4])
            if not math.isfinite(slack) or (slack < 0) != (endpoint[5] == "VIOLATED"):
                raise FlowError(f"line {number}: slack and verdict disagree: {line[:60]}")
            slacks[section].append(slack)
            name_pending = False
            continue
        # OpenSTA puts a long endpoint name on a line of its own
        if not name_pending and re.fullmatch(r"\S+( \(\S+\))?", line):
            name_pending = True
            continue
        raise FlowError(f"line {number}: not understood: {line[:60]}")
    if not slacks:
        raise FlowError("no corner sections")
    empty = [f"{check} {corner}" for (check, corner), values in slacks.items() if not values]
    if empty:
        raise FlowError(f"no slack in {', '.join(empty)}")
    return {key: min(values) for key, values in slacks.items()}


def worst_slacks(slacks, corners):
    """Worst setup and hold slack over the corners, each corner required."""
    worst = {}
    for check in ("setup", "hold"):
        missing = [corner for corner in corners if (check, corner) not in slacks]
        if missing:
            raise FlowError(f"no {check} section for corner {', '.join(missing)}")
        worst[check] = min(slacks[(check, corner)] for corner in corners)
    return worst


# ---------------------------------------------------------------------------
# Violation counts
# ---------------------------------------------------------------------------
def violation_count(metrics):
    """Sum of the counts in VIOLATION_KEYS, from {file name: metrics dict}."""
    total = 0
    for file_name, key in VIOLATION_KEYS:
        if file_name not in metrics:
            raise FlowError(f"no metrics file {file_name}")
        value = metrics[file_name].get(key)
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise FlowError(f"{file_name}: {key} is {value!r}, not a count")
        total += value
    return total


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------
def read_flow(work, platform, design, corners):
    reports = os.path.join(work, "reports", platform, design, "base")
    logs = os.path.join(work, "logs", platform, design, "base")
    path = os.path.join(reports, "6_corners.rpt")
    if not os.path.isfile(path):
        raise FlowError(f"no corner report at {path}")
    with open(path) as handle:
        worst = worst_slacks(corner_slacks(handle.read()), corners)
    metrics = {}
    for file_name in sorted({file_name for file_name, _ in VIOLATION_KEYS}):
        metrics_path = os.path.join(logs, file_name)
        if not os.path.isfile(metrics_path):
            raise FlowError(f"no metrics file at {metrics_path}")
        try:
            with open(metrics_path) as handle:
                metrics[file_name] = json.load(handle)
        except json.JSONDecodeError as error:
            raise FlowError(f"{metrics_path}: {error}")
    return violation_count(metrics), worst


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("work", help="WORK_HOME of the flow run")
    parser.add_argument("--platform", default="sky130hd")
    parser.add_argument("--design", default="kf_cal")
    parser.add_argument("--corners", default="slow,fast")
    args = parser.parse_args(argv)
    try:
        violations, worst = read_flow(args.work, args.platform, args.design, args.corners.split(","))
    except FlowError as error:
        print(f"kflogic: {error}", file=sys.stderr)
        return 1
    print(f"violations = {violations}")
    print(f"setup_slack_ns = {worst['setup']:.4f}")
    print(f"hold_slack_ns = {worst['hold']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
