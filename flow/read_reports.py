#!/usr/bin/env python3
# Logic flow figures from its reports

import argparse
import math
import re
import sys


class ReportError(Exception):
    pass


def read_text(path):
    try:
        with open(path) as report:
            return report.read()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from error


def route_violations(report_path, log_path):
    """Violations listed after detailed routing, checked against the router's own last count."""
    listed = 0
    for number, line in enumerate(read_text(report_path).splitlines(), 1):
        if line.strip().startswith("violation type:"):
            listed += 1
        elif line.strip() and not line[0].isspace():
            raise ReportError(f"{report_path}:{number}: not a detailed-route violation: {line.strip()}")
    log = read_text(log_path)
    counted = re.findall(r"Number of violations = (\d+)\.", log)
    if not counted:
        raise ReportError(f"{log_path}: no violation count of the detailed router")
    if int(counted[-1]) != listed:
        raise ReportError(f"{report_path}: {listed} violations listed, the router counted {counted[-1]}")
    antennas = re.findall(r"Found (\d+) net violations", log)
    if not antennas:
        raise ReportError(f"{log_path}: no antenna check")
    return listed + int(antennas[-1])


def worst_slacks(path):
    """Worst max and min slack over every path of an OpenSTA full report."""
    worst = {}
    path_type = None
    for number, line in enumerate(read_text(path).splitlines(), 1):
        words = line.split()
        if line.startswith("Startpoint:"):
            if path_type is not None:
                raise ReportError(f"{path}:{number}: path without a slack")
            path_type = ""
        elif line.startswith("Path Type:"):
            if path_type != "" or words[-1] not in ("max", "min"):
                raise ReportError(f"{path}:{number}: misplaced path type")
            path_type = words[-1]
        elif len(words) == 3 and words[1] == "slack" and words[2] in ("(MET)", "(VIOLATED)"):
            if not path_type:
                raise ReportError(f"{path}:{number}: slack outside a path")
            slack = float(words[0])
            if not math.isfinite(slack):
                raise ReportError(f"{path}:{number}: slack is not a number")
            if (slack < 0) != (words[2] == "(VIOLATED)"):
                raise ReportError(f"{path}:{number}: slack sign disagrees with its verdict")
            worst[path_type] = min(slack, worst.get(path_type, slack))
            path_type = None
    if path_type is not None:
        raise ReportError(f"{path}: last path has no slack")
    for kind in ("max", "min"):
        if kind not in worst:
            raise ReportError(f"{path}: no {kind} paths")
    return worst["max"], worst["min"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--drc", required=True, help="detailed-route violation report")
    parser.add_argument("--route-log", required=True, help="log of the detailed-route step")
    parser.add_argument("--slow", required=True, help="OpenSTA paths at the slow corner")
    parser.add_argument("--fast", required=True, help="OpenSTA paths at the fast corner")
    options = parser.parse_args()

    try:
        violations = route_violations(options.drc, options.route_log)
        setup_ss, hold_ss = worst_slacks(options.slow)
        setup_ff, hold_ff = worst_slacks(options.fast)
    except (ReportError, ValueError) as error:
        print(f"logic flow: unreadable report: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {violations}")
    print(f"setup_slack_ss_ns = {setup_ss:.3f}")
    print(f"hold_slack_ss_ns = {hold_ss:.3f}")
    print(f"setup_slack_ff_ns = {setup_ff:.3f}")
    print(f"hold_slack_ff_ns = {hold_ff:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
