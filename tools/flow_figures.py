# ----------------------------------------------------------------------
# flow_figures.py
# Slack and routing figures from the flow's reports
# ----------------------------------------------------------------------
"""Worst setup and hold slack over the corners, and the routing violations."""

import argparse
import json
import math
import os
import re
import sys

CORNERS = ("slow", "fast")

# The flow's own report prints two digits.
ROUNDING_NS = 0.006

SLACK_LINE = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$")


class FigureError(Exception):
    pass


# ----------------------------------------------------------------------
# Report sections
# ----------------------------------------------------------------------
def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error.strerror}") from None


def ruled(line, mark):
    return len(line) >= 10 and line == mark * len(line)


def sections(path):
    """Bodies of a report's ruled sections, by title."""
    lines = read_text(path).splitlines()
    found, title = {}, None
    for number, line in enumerate(lines):
        if (ruled(line, "=") and number + 2 < len(lines)
                and ruled(lines[number + 2], "-")):
            title = lines[number + 1].strip()
            if title in found:
                raise FigureError(f"{path}: section '{title}' appears twice")
            found[title] = []
        elif title is not None and not ruled(lines[number - 1], "="):
            found[title].append(line)
    return found


def section(path, found, title):
    try:
        return found[title]
    except KeyError:
        raise FigureError(f"{path} has no section '{title}'") from None


# ----------------------------------------------------------------------
# Timing paths
# ----------------------------------------------------------------------
def path_slacks(path, title, body, delay):
    """(corner, slack) of every path in a report_checks section."""
    chunks, current = [], None
    for line in body:
        if line.startswith("Startpoint:"):
            current = []
            chunks.append(current)
        if current is not None:
            current.append(line)
    if not chunks:
        raise FigureError(f"{path}, '{title}': no timing path")

    paths = []
    for chunk in chunks:
        corners = [line.split(":", 1)[1].strip() for line in chunk if line.startswith("Corner:")]
        types = [line.split(":", 1)[1].strip() for line in chunk if line.startswith("Path Type:")]
        slacks = [SLACK_LINE.match(line) for line in chunk]
        slacks = [match for match in slacks if match]
        if len(corners) != 1 or len(types) != 1 or len(slacks) != 1:
            raise FigureError(f"{path}, '{title}': a path lacks exactly one corner, type and slack")
        if types[0] != delay:
            raise FigureError(f"{path}, '{title}': a path of type {types[0]}")
        text, verdict = slacks[0].groups()
        try:
            slack = float(text)
        except ValueError:
            raise FigureError(f"{path}, '{title}': slack '{text}' is not a number") from None
        if not math.isfinite(slack):
            raise FigureError(f"{path}, '{title}': slack '{text}' is not finite")
        if (verdict == "MET" and slack < 0) or (verdict == "VIOLATED" and slack > 0):
            raise FigureError(f"{path}, '{title}': slack {text} marked {verdict}")
        paths.append((corners[0], slack))
    return paths


def worst_slacks(finish, corner_report, corners=CORNERS):
    """Worst setup and hold slack over the corners, in ns."""
    per_corner = sections(corner_report)
    overall = sections(finish)
    worst = {}
    for delay in ("max", "min"):
        for corner in corners:
            title = f"finish report_checks -path_delay {delay} -scenes {corner}"
            body = section(corner_report, per_corner, title)
            paths = path_slacks(corner_report, title, body, delay)
            if any(found != corner for found, _ in paths):
                raise FigureError(f"{corner_report}, '{title}': a path of another corner")
            slack = min(value for _, value in paths)
            worst[delay] = min(worst.get(delay, slack), slack)

        # Both reports come from one session, so they must name the same worst path.
        title = f"finish report_checks -path_delay {delay}"
        paths = path_slacks(finish, title, section(finish, overall, title), delay)
        if any(found not in corners for found, _ in paths):
            raise FigureError(f"{finish}, '{title}': a path of a corner not listed")
        flow_worst = min(value for _, value in paths)
        if abs(flow_worst - worst[delay]) > ROUNDING_NS:
            raise FigureError(f"{finish}, '{title}': worst slack {flow_worst} against {worst[delay]} over the corners")
    return worst["max"], worst["min"]


# ----------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------
def route_violations(drc_report, route_metrics):
    """Violations left after detailed routing, counted in the DRC report."""
    lines = [line for line in read_text(drc_report).splitlines() if line.strip()]
    if lines and not lines[0].startswith("violation type:"):
        raise FigureError(f"{drc_report}: not a list of violations")
    count = sum(line.startswith("violation type:") for line in lines)

    # An empty report also reads as clean, so the router's own count must agree.
    try:
        metrics = json.loads(read_text(route_metrics))
    except json.JSONDecodeError as error:
        raise FigureError(f"{route_metrics}: {error.msg}") from None
    stated = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(stated, int) or isinstance(stated, bool):
        raise FigureError(f"{route_metrics} states no count of routing violations")
    if stated != count:
        raise FigureError(f"{drc_report} lists {count} violations and {route_metrics} states {stated}")
    return count


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("reports", help="the flow's reports folder of the design")
    parser.add_argument("logs", help="the flow's logs folder of the design")
    args = parser.parse_args(argv)
    try:
        setup, hold = worst_slacks(os.path.join(args.reports, "6_finish.rpt"),
                                   os.path.join(args.reports, "6_finish_corners.rpt"))
        violations = route_violations(os.path.join(args.reports, "5_route_drc.rpt"),
                                      os.path.join(args.logs, "5_2_route.json"))
    except FigureError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
