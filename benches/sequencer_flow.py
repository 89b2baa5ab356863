#!/usr/bin/env python3
"""Sequencer flow figures"""

import argparse
import math
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

CORNERS = ("slow", "fast")
NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"
PATH_TYPE = re.compile(r"^Path Type: (max|min)$")
PATH_SLACK = re.compile(rf"^{NUMBER}\s+slack \((MET|VIOLATED)\)$")
WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)$")
CORNER_LINE = re.compile(r"^timing: corner (\w+), library (\S+), (\d+) instances$")
ROUTE_COUNT = re.compile(r"Number of violations = (\d+)\.")
ROUTE_DONE = "Complete detail routing."
ROUTE_ENTRY = re.compile(r"^\s*violation type:", re.MULTILINE)
ANTENNA_NETS = re.compile(r"Found (\d+) net violations\.")
DRC_TOTAL = re.compile(r"^Number of DRC errors: (\d+)$", re.MULTILINE)
SLACK_ROUNDING_NS = 1e-3


class ReportError(Exception):
    pass


def read_corner(text):
    """Return the corner and library named by a timing log."""
    found = [CORNER_LINE.match(line.strip()) for line in text.splitlines()]
    found = [match for match in found if match]
    if len(found) != 1:
        raise ReportError(f"the timing log names {len(found)} corners, expected one")
    corner, library, instances = found[0].groups()
    if int(instances) == 0:
        raise ReportError("the timing log counts no instances")
    return corner, library


def read_slacks(text):
    """Return the worst setup (max) and hold (min) slack of a timing log, in ns."""
    paths = {"max": [], "min": []}
    worst = {}
    path_type = None
    for line in text.splitlines():
        line = line.strip()
        match = PATH_TYPE.match(line)
        if match:
            if path_type is not None:
                raise ReportError(f"a {path_type} path has no slack line")
            path_type = match.group(1)
            continue
        match = PATH_SLACK.match(line)
        if match:
            if path_type is None:
                raise ReportError(f"slack line outside a path: {line!r}")
            value, verdict = float(match.group(1)), match.group(2)
            if (verdict == "MET") != (value >= 0):
                raise ReportError(f"slack {value} is marked {verdict}")
            paths[path_type].append(value)
            path_type = None
            continue
        if "slack" in line and "(" in line and line.endswith(")"):
            raise ReportError(f"unparsed slack line: {line!r}")
        match = WORST_SLACK.match(line)
        if match:
            kind, value = match.groups()
            if kind in worst:
                raise ReportError(f"two worst {kind} slack lines")
            try:
                worst[kind] = float(value)
            except ValueError:
                raise ReportError(f"worst {kind} slack {value!r} is not a number")
            if not math.isfinite(worst[kind]):
                raise ReportError(f"worst {kind} slack is {value}")
    if path_type is not None:
        raise ReportError(f"a {path_type} path has no slack line")

    slacks = {}
    for kind in ("max", "min"):
        if not paths[kind]:
            raise ReportError(f"the log has no {kind} paths")
        if kind not in worst:
            raise ReportError(f"the log has no worst {kind} slack line")
        slacks[kind] = min(paths[kind])
        if abs(slacks[kind] - worst[kind]) > SLACK_ROUNDING_NS:
            raise ReportError(f"worst {kind} path slack {slacks[kind]} differs from the summary {worst[kind]}")
    return slacks["max"], slacks["min"]


def read_route_violations(log_text, report_text):
    """Return the router's final violation count, checked against its report."""
    counts = list(ROUTE_COUNT.finditer(log_text))
    if not counts:
        raise ReportError("the routing log gives no violation count")
    if log_text.find(ROUTE_DONE, counts[-1].end()) < 0:
        raise ReportError("the routing log does not show the detailed routing complete")
    final = int(counts[-1].group(1))
    listed = len(ROUTE_ENTRY.findall(report_text))
    if listed != final:
        raise ReportError(f"the routing log gives {final} violations but its report lists {listed}")
    return final


def read_antenna_violations(text):
    """Return the antenna net violations of a timing log."""
    counts = ANTENNA_NETS.findall(text)
    if len(counts) != 1:
        raise ReportError(f"the timing log has {len(counts)} antenna counts, expected one")
    return int(counts[0])


def read_drc(report_text, log_text):
    """Return the violation count of a KLayout report database, checked against its log."""
    try:
        root = ElementTree.fromstring(report_text)
    except ElementTree.ParseError as error:
        raise ReportError(f"the DRC report is not valid XML: {error}")
    if root.tag != "report-database":
        raise ReportError(f"the DRC report is a {root.tag}, not a report database")
    items = root.find("items")
    if items is None:
        raise ReportError("the DRC report has no items section")
    count = 0
    for item in items.findall("item"):
        multiplicity = item.findtext("multiplicity", "1")
        if not multiplicity.isdigit():
            raise ReportError(f"DRC item multiplicity {multiplicity!r} is not a count")
        count += int(multiplicity)
    totals = DRC_TOTAL.findall(log_text)
    if not totals:
        raise ReportError("the DRC log gives no total")
    if int(totals[-1]) != count:
        raise ReportError(f"the DRC log gives {totals[-1]} errors but its report holds {count}")
    return count


def read_text(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--route-report", required=True)
    parser.add_argument("--drc-report", required=True)
    parser.add_argument("--drc-log", required=True)
    for corner in CORNERS:
        parser.add_argument(f"--{corner}", required=True, help=f"timing log of the {corner} corner")
    arguments = parser.parse_args()

    try:
        # Count violations
        route = read_route_violations(read_text(arguments.route_log), read_text(arguments.route_report))
        drc = read_drc(read_text(arguments.drc_report), read_text(arguments.drc_log))
        figures = {"violations": route + drc}
        print(f"sequencer_flow: {route} router violations, {drc} KLayout DRC violations")

        # Read each corner's slack
        # Both sessions load the same routed design, so its antenna count
        # must agree and is added once.
        antennas = set()
        for corner in CORNERS:
            text = read_text(getattr(arguments, corner))
            named, library = read_corner(text)
            if named != corner or corner not in library:
                raise ReportError(f"the {corner} timing log is of corner {named} with {library}")
            antennas.add(read_antenna_violations(text))
            setup, hold = read_slacks(text)
            figures[f"setup_slack_{corner}_ns"] = setup
            figures[f"hold_slack_{corner}_ns"] = hold
        if len(antennas) != 1:
            raise ReportError(f"the corners give different antenna counts: {sorted(antennas)}")
        antenna = antennas.pop()
        figures["violations"] += antenna
        print(f"sequencer_flow: {antenna} antenna violations")
    except ReportError as error:
        print(f"sequencer_flow: {error}", file=sys.stderr)
        return 1

    # Print the figures
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
