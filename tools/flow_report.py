#!/usr/bin/env python3
"""Figures of the controller's flow run: detailed-routing violations and the worst slack at
each corner, from the reports that flow/sar_ctrl.tcl leaves in build/flow."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
METRICS = "logs/sky130hd/sar_ctrl/base/5_2_route.json"
ROUTE_ERRORS = "detailedroute__route__drc_errors"
WORST = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)
UNCONSTRAINED = re.compile(r"unconstrained endpoint", re.IGNORECASE)
UNCONSTRAINED_LIST = re.compile(r"^Warning: There (?:is|are) (\d+) unconstrained endpoints?\.[ \t]*\n"
                                r"((?:  \S+[ \t]*(?:\n|$))*)", re.MULTILINE)
# The first flip-flop of start's synchroniser: its one input path, from the start port, is
# declared false (flow/sar_ctrl.sdc), so STA lists its D as unconstrained.
ASYNCHRONOUS_ENDPOINT = re.compile(r"^start_sync\[0\]\S*/D$")


class ReportError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def worst_slack(text, source="report"):
    """The smaller of the setup (max) and hold (min) worst slacks, in ns."""
    found = {}
    for kind, value in WORST.findall(text):
        if kind in found:
            raise ReportError(f"{source}: two worst {kind} slacks")
        try:
            found[kind] = float(value)
        except ValueError:
            raise ReportError(f"{source}: worst {kind} slack is not a number: {value}") from None
        if not math.isfinite(found[kind]):
            raise ReportError(f"{source}: no constrained {kind} path (slack {value})")
    missing = {"max", "min"} - found.keys()
    if missing:
        raise ReportError(f"{source}: no worst {' or '.join(sorted(missing))} slack")
    unconstrained_endpoints(text, source)
    return min(found.values())


def unconstrained_endpoints(text, source="report"):
    """Every unconstrained endpoint that the report lists must be the synchroniser's input."""
    lists = UNCONSTRAINED_LIST.findall(text)
    if len(lists) != len(UNCONSTRAINED.findall(text)):
        raise ReportError(f"{source}: unconstrained endpoints that the report does not list")
    for count, block in lists:
        names = block.split()
        if len(names) != int(count):
            raise ReportError(f"{source}: {count} unconstrained endpoints, {len(names)} listed")
        other = [name for name in names if not ASYNCHRONOUS_ENDPOINT.match(name)]
        if other:
            raise ReportError(f"{source}: unconstrained endpoints {', '.join(other)}")


def route_violations(text, source="metrics"):
    try:
        count = json.loads(text)[ROUTE_ERRORS]
    except (ValueError, KeyError, TypeError):
        raise ReportError(f"{source}: no {ROUTE_ERRORS}") from None
    if not isinstance(count, int) or count < 0:
        raise ReportError(f"{source}: {ROUTE_ERRORS} is {count!r}")
    return count


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("work", type=Path, help="the flow's folder (build/flow)")
    work = parser.parse_args(argv).work
    try:
        figures = {"violations": route_violations(read(work / METRICS), METRICS)}
        for corner in CORNERS:
            name = f"timing_{corner}.rpt"
            figures[f"slack_{corner}_ns"] = worst_slack(read(work / name), name)
    except ReportError as error:
        print(f"flow report: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
