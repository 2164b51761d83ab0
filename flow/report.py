"""Violation and slack figures of the routed SAR, read from the flow's reports and the timing logs.

Violations add the router's DRC markers, the antenna checker's nets, and the slew, capacitance
and fanout violators that the timer counts at each corner."""

import argparse
import math
import re
import sys
from pathlib import Path


class ReportError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text()


def last_count(text, pattern, what):
    found = re.findall(pattern, text, flags=re.M)
    if not found:
        raise ReportError(f"no {what} in the route log")
    return int(found[-1])


def routing_violations(drc_report, route_log):
    markers = len(re.findall(r"^\s*violation type:", drc_report, flags=re.M))
    logged = last_count(route_log, r"\[INFO DRT-0199\]\s+Number of violations = (\d+)", "violation count")
    if markers != logged:
        raise ReportError(f"the DRC report holds {markers} violations and the route log {logged}")
    return logged


def antenna_violations(antenna_report, route_log):
    nets = last_count(route_log, r"\[INFO ANT-0002\] Found (\d+) net violations", "antenna net count")
    # the checker leaves its report empty when every net passes
    if nets == 0 and antenna_report.strip():
        raise ReportError("the antenna report is not empty but the route log counts no violation")
    if nets > 0 and not antenna_report.strip():
        raise ReportError(f"the route log counts {nets} antenna violations but the report is empty")
    return nets


ELECTRICAL = ("max_slew_violations", "max_capacitance_violations", "max_fanout_violations")


def timing_values(timing_log, keys):
    values = {}
    for key in keys:
        found = re.findall(rf"^{key} (\S+)\s*$", timing_log, flags=re.M)
        if len(found) != 1:
            raise ReportError(f"{len(found)} lines of {key} in a timing log, expected 1")
        values[key] = found[0]
    return values


def electrical_violations(timing_log):
    """Slew, capacitance and fanout violators that the timer counts at one corner."""
    total = 0
    for key, value in timing_values(timing_log, ELECTRICAL).items():
        if not re.fullmatch(r"\d+", value):
            raise ReportError(f"unreadable {key}: {value}")
        total += int(value)
    return total


def slacks(timing_log):
    values = timing_values(timing_log, ("liberty", "setup_slack_ns", "hold_slack_ns"))
    try:
        setup, hold = float(values["setup_slack_ns"]), float(values["hold_slack_ns"])
    except ValueError as error:
        raise ReportError(f"unreadable slack: {error}") from None
    # a timer with no constrained path reports an infinite or huge slack
    for slack in (setup, hold):
        if not math.isfinite(slack) or abs(slack) > 1e3:
            raise ReportError(f"slack {slack} ns means no constrained path")
    return values["liberty"], setup, hold


def worst_slacks(timing_logs):
    corners = [slacks(text) for text in timing_logs]
    libraries = [liberty for liberty, _, _ in corners]
    if len(set(libraries)) != len(libraries):
        raise ReportError(f"a corner is timed twice: {libraries}")
    return min(setup for _, setup, _ in corners), min(hold for _, _, hold in corners)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--drc", required=True, help="detailed route DRC report")
    parser.add_argument("--antenna", required=True, help="antenna report after detailed routing")
    parser.add_argument("--route-log", required=True, help="log of the detailed route step")
    parser.add_argument("--timing", nargs=2, required=True, help="timing logs of the slow and fast corners")
    args = parser.parse_args(argv)

    try:
        route_log = read(args.route_log)
        timing_logs = [read(path) for path in args.timing]
        violations = routing_violations(read(args.drc), route_log) + antenna_violations(read(args.antenna), route_log)
        violations += sum(electrical_violations(text) for text in timing_logs)
        setup, hold = worst_slacks(timing_logs)
    except ReportError as error:
        print(f"flow report: {error}")
        return 1

    print(f"violations = {violations}")
    print(f"wns_ns = {setup:.4f}")
    print(f"whs_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
