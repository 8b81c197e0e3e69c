#!/usr/bin/env python3
import argparse
import json
import math
import re
import sys

# The router's own rule violations and the nets that still break the antenna rule
ROUTE_KEYS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
SLACK_LINE = re.compile(r"^worst slack (max|min) (\S+)\s*$")
NO_PATH_NS = 1e6  # OpenSTA reports about 1e30 where nothing is constrained


class FigureError(Exception):
    pass


def route_violations(path):
    try:
        with open(path) as file:
            metrics = json.load(file)
    except (OSError, ValueError) as error:
        raise FigureError(f"{path}: {error}")
    if not isinstance(metrics, dict):
        raise FigureError(f"{path}: not a metrics record")
    total = 0
    for key in ROUTE_KEYS:
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise FigureError(f"{path}: no count under {key}")
        total += value
    return total


def worst_slacks(path):
    """Setup and hold slack in ns from report_worst_slack -max and -min."""
    try:
        with open(path) as file:
            lines = file.read().splitlines()
    except OSError as error:
        raise FigureError(f"{path}: {error}")

    found = {}
    for line in lines:
        match = SLACK_LINE.match(line)
        if not match:
            continue
        kind, text = match.groups()
        if kind in found:
            raise FigureError(f"{path}: worst slack {kind} given twice")
        try:
            value = float(text)
        except ValueError:
            raise FigureError(f"{path}: unreadable slack '{text}'")
        if not math.isfinite(value) or abs(value) >= NO_PATH_NS:
            raise FigureError(f"{path}: no constrained path for worst slack {kind}")
        found[kind] = value

    missing = {"max", "min"} - found.keys()
    if missing:
        raise FigureError(f"{path}: no worst slack {' '.join(sorted(missing))}")
    return found["max"], found["min"]


def figures(route_metrics, timing):
    result = [("route_violations", route_violations(route_metrics))]
    for corner, path in timing:
        setup, hold = worst_slacks(path)
        result.append((f"setup_slack_{corner}_ns", setup))
        result.append((f"hold_slack_{corner}_ns", hold))
    return result


def corner_report(text):
    corner, separator, path = text.partition("=")
    if not separator or not re.fullmatch(r"[a-z]+", corner) or not path:
        raise argparse.ArgumentTypeError(f"expected CORNER=REPORT, got '{text}'")
    return corner, path


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--route", required=True, help="metrics JSON of detailed routing")
    parser.add_argument("--timing", required=True, action="append", type=corner_report,
                        help="CORNER=REPORT of one timing session")
    options = parser.parse_args(arguments)
    try:
        values = figures(options.route, options.timing)
    except FigureError as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    for name, value in values:
        print(f"{name} = {value:g}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
