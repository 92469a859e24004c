#!/usr/bin/env python3
import argparse
import json
import math
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

CORNERS = ("slow", "fast")
SIDES = ("max", "min")

ROUTE_METRICS = (
    "detailedroute__route__drc_errors",
    "detailedroute__antenna__violating__nets",
)
FINISH_METRICS = (
    "finish__timing__drv__max_slew",
    "finish__timing__drv__max_cap",
    "finish__timing__drv__max_fanout",
)

# Global density and coverage rules of the kit's minimal deck hold for a whole chip after its
# fill, which the block alone can never meet, so they are listed and not counted.
CHIP_DENSITY_RULES = frozenset(
    ["AFil.g/g1", "AFil.g2/g3", "GFil.g", "TM1.c/d", "TM2.c/d"]
    + [f"M{n}.j/k" for n in range(1, 6)]
    + [f"M{n}Fil.h/k" for n in range(1, 6)]
)

# Slack beyond this is OpenSTA's mark for no constrained path.
NO_PATH = 1e20

SLACK_LINE = re.compile(r"worst slack (\w+) (\w+) (\S+)")


class ReportError(Exception):
    pass


# INPUT

def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}")


def read_metrics(path, names):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not JSON: {error}")
    if not isinstance(metrics, dict):
        raise ReportError(f"{path}: not a table of metrics")

    counts = {}
    for name in names:
        if name not in metrics:
            raise ReportError(f"{path}: no {name}")
        value = metrics[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or value != int(value) or value < 0:
            raise ReportError(f"{path}: {name} is {value!r}, not a count")
        counts[name] = int(value)
    return counts


def read_drc(path):
    try:
        root = ElementTree.fromstring(read_text(path))
    except ElementTree.ParseError as error:
        raise ReportError(f"{path}: not a KLayout report: {error}")
    if root.tag != "report-database" or root.find("items") is None:
        raise ReportError(f"{path}: not a KLayout report")

    counted, waived = {}, {}
    for item in root.find("items").iter("item"):
        category = (item.findtext("category") or "").strip().strip("'")
        if not category:
            raise ReportError(f"{path}: an item without a rule")
        found = waived if category in CHIP_DENSITY_RULES else counted
        found[category] = found.get(category, 0) + 1
    return counted, waived


def read_slack(path):
    slack = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        match = SLACK_LINE.fullmatch(line.strip())
        if not match:
            raise ReportError(f"{path}:{number}: not a slack line: {line.strip()}")
        corner, side, text = match.groups()
        if corner not in CORNERS or side not in SIDES:
            raise ReportError(f"{path}:{number}: unknown corner or side: {line.strip()}")
        if (corner, side) in slack:
            raise ReportError(f"{path}:{number}: {corner} {side} given twice")
        try:
            value = float(text)
        except ValueError:
            raise ReportError(f"{path}:{number}: not a number: {text}")
        if not math.isfinite(value) or abs(value) >= NO_PATH:
            raise ReportError(f"{path}:{number}: no constrained path at {corner} {side}")
        slack[(corner, side)] = value

    missing = [f"{c} {s}" for c in CORNERS for s in SIDES if (c, s) not in slack]
    if missing:
        raise ReportError(f"{path}: no slack for {', '.join(missing)}")
    return {corner: min(slack[(corner, side)] for side in SIDES) for corner in CORNERS}


# FIGURES

def figures(reports, logs):
    reports, logs = Path(reports), Path(logs)
    route = read_metrics(logs / "5_2_route.json", ROUTE_METRICS)
    finish = read_metrics(logs / "6_report.json", FINISH_METRICS)
    counted, waived = read_drc(reports / "6_drc.lyrdb")
    slack = read_slack(reports / "6_corner_slack.rpt")

    violations = sum(route.values()) + sum(finish.values()) + sum(counted.values())
    details = [f"{name}: {count}" for name, count in {**route, **finish}.items()]
    details += [f"klayout {rule}: {count}" for rule, count in sorted(counted.items())]
    details += [f"klayout {rule} (chip density, not counted): {count}"
                for rule, count in sorted(waived.items())]
    return violations, slack, details


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("reports", help="the flow's reports folder")
    parser.add_argument("logs", help="the flow's logs folder, with the metrics")
    args = parser.parse_args()

    try:
        violations, slack, details = figures(args.reports, args.logs)
    except ReportError as error:
        print(f"flow_reports: {error}", file=sys.stderr)
        return 1

    for line in details:
        print(f"# {line}")
    print(f"violations = {violations}")
    print(f"slack_slow_ns = {slack['slow']:.4f}")
    print(f"slack_fast_ns = {slack['fast']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
