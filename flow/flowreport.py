#!/usr/bin/env python3
"""Route violations and worst slacks of the trim_fsm flow, from its reports."""

import json
import math
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
ROUTE_METRIC = "detailedroute__route__drc_errors"


class ReportError(ValueError):
    pass


def route_violations(metrics, drc):
    """Violations after detailed routing, from its metrics, checked against its DRC report."""
    try:
        count = json.loads(metrics)[ROUTE_METRIC]
    except json.JSONDecodeError as error:
        raise ReportError(f"route metrics are not JSON: {error}") from None
    except KeyError:
        raise ReportError(f"route metrics have no {ROUTE_METRIC}") from None
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise ReportError(f"{ROUTE_METRIC} is {count!r}, not a count")
    listed = sum(1 for line in drc.splitlines() if line.strip().lower().startswith("violation type"))
    if listed != count:
        raise ReportError(f"the metrics give {count} route violations and the DRC report lists {listed}")
    return count


def worst_slacks(text):
    """{(corner, check): slack in ns} from slack.rpt, one 'CORNER CHECK SLACK' line each."""
    slacks = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3 or fields[0] not in CORNERS or fields[1] not in CHECKS:
            raise ReportError(f"line {number}: unreadable {line.strip()!r}")
        try:
            value = float(fields[2])
        except ValueError:
            raise ReportError(f"line {number}: {fields[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise ReportError(f"line {number}: slack {fields[2]}, so nothing was timed")
        key = (fields[0], fields[1])
        if key in slacks:
            raise ReportError(f"line {number}: a second {fields[0]} {fields[1]} slack")
        slacks[key] = value
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slacks]
    if missing:
        raise ReportError(f"no slack for {', '.join(missing)}")
    return slacks


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: flowreport.py ROUTE_METRICS DRC_REPORT SLACK_REPORT")
    metrics, drc, slack = (Path(argument) for argument in sys.argv[1:])
    try:
        violations = route_violations(metrics.read_text(), drc.read_text())
        slacks = worst_slacks(slack.read_text())
    except OSError as error:
        sys.exit(f"flow report: cannot read {error.filename}: {error.strerror}")
    except ReportError as error:
        sys.exit(f"flow report: {error}")
    print(f"route_violations = {violations}")
    for corner in CORNERS:
        for check in CHECKS:
            print(f"{check}_slack_{corner}_ns = {slacks[(corner, check)]:.4f}")


if __name__ == "__main__":
    main()
