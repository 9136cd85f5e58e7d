# ----------------------------------------------------------------------------
# flow_figures.py  slack and route figures of the sequencer's flow
# ----------------------------------------------------------------------------

import argparse
import math
import pathlib
import re
import sys

from measure.figures import MeasureError

CORNERS   = ("slow", "fast")
PERIOD_NS = 10.0


def read_text(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    return path.read_text(errors="replace")


def corner_slack(path):
    """Setup and hold slack in ns of each corner, from the lines that flow_report.tcl prints."""
    text = read_text(path)
    slack = {}
    for corner in CORNERS:
        lines = re.findall(rf"^{corner} corner: setup slack (\S+) ns, hold slack (\S+) ns$", text, re.MULTILINE)
        if len(lines) != 1:
            raise MeasureError(f"{path}: {len(lines)} slack lines of the {corner} corner, not one")
        try:
            setup, hold = (float(value) for value in lines[0])
        except ValueError:
            raise MeasureError(f"{path}: the {corner} corner's slack is not numeric") from None
        # A slack of a period or more means that no path was timed.
        for name, value in (("setup", setup), ("hold", hold)):
            if not math.isfinite(value) or abs(value) >= PERIOD_NS:
                raise MeasureError(f"{path}: {name} slack {value:g} ns at the {corner} corner is no timed path")
        slack[corner] = (setup, hold)
    return slack


def antenna_nets(path):
    text = read_text(path)
    lines = re.findall(r"^antenna violations: (\d+) nets$", text, re.MULTILINE)
    if len(lines) != 1:
        raise MeasureError(f"{path}: {len(lines)} antenna lines, not one")
    return int(lines[0])


def route_violations(path, log):
    """Violations left by the detailed router, one 'violation type' entry each in its report. The
    report is empty when routing is clean, so its count must equal the router log's last total."""
    listed = len(re.findall(r"^\s*violation type:", read_text(path), re.MULTILINE))
    totals = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", read_text(log), re.MULTILINE)
    if not totals:
        raise MeasureError(f"{log}: no total of the detailed router's violations")
    if int(totals[-1]) != listed:
        raise MeasureError(f"{path} lists {listed} violations, and {log} ends with {totals[-1]}")
    return listed


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="measure.flow_figures")
    parser.add_argument("report", help="the log of flow_report.tcl")
    parser.add_argument("--drc", required=True, help="the detailed router's violation report")
    parser.add_argument("--route-log", required=True, help="the detailed router's log")
    options = parser.parse_args(arguments)
    try:
        slack = corner_slack(options.report)
        antennas = antenna_nets(options.report)
        violations = route_violations(options.drc, options.route_log)
    except MeasureError as error:
        print(f"flow_figures: error: {error}", file=sys.stderr)
        return 2
    for corner, (setup, hold) in slack.items():
        print(f"{corner} corner: setup slack {setup:.3f} ns, hold slack {hold:.3f} ns")
    print(f"detailed routing: {violations} violations, antenna rule: {antennas} nets")
    print(f"setup_slack_ns = {min(setup for setup, hold in slack.values()):.3f}")
    print(f"hold_slack_ns = {min(hold for setup, hold in slack.values()):.3f}")
    print(f"route_violations = {violations + antennas}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
