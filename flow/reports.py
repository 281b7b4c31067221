#!/usr/bin/python3
"""Figures of the search's flow from its reports: violations and worst slacks."""

import re
import sys
import xml.etree.ElementTree as ElementTree


class Unread(Exception):
    pass


def read(path):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except OSError as error:
        raise Unread(f"{path}: {error.strerror}") from error


def last_count(text, pattern, path):
    counts = re.findall(pattern, text, re.MULTILINE)
    if not counts:
        raise Unread(f"{path}: no line matches {pattern!r}")
    return int(counts[-1])


def route_violations(path):
    """Routing and antenna violations that the detailed router reports last."""
    text = read(path)
    if "DRT-0198" not in text:
        raise Unread(f"{path}: detailed routing did not complete")
    routing = last_count(text, r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", path)
    nets = last_count(text, r"^\[INFO ANT-0002\] Found (\d+) net violations\.", path)
    pins = last_count(text, r"^\[INFO ANT-0001\] Found (\d+) pin violations\.", path)
    return routing, nets + pins


def drc_violations(path):
    """Items in KLayout's report database of the final GDS."""
    try:
        root = ElementTree.fromstring(read(path))
    except ElementTree.ParseError as error:
        raise Unread(f"{path}: {error}") from error
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise Unread(f"{path}: not a KLayout report database")
    return len(items.findall("item"))


def sections(text):
    """Sections of an ORFS report, by title, each a list of lines."""
    found = {}
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if line.startswith("=====") and index + 2 < len(lines) and lines[index + 2].startswith("-----"):
            body = []
            for rest in lines[index + 3:]:
                if rest.startswith("====="):
                    break
                body.append(rest)
            found[lines[index + 1].strip()] = body
    return found


def worst_slack(path, title):
    """Least slack of the paths in one report_checks section, every corner loaded."""
    body = sections(read(path)).get(title)
    if body is None:
        raise Unread(f"{path}: no section {title!r}")
    corners = []
    slacks = []
    for line in body:
        corner = re.match(r"^Corner: (\S+)$", line)
        if corner:
            corners.append(corner.group(1))
        slack = re.match(r"^\s+(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)$", line)
        if slack:
            slacks.append(float(slack.group(1)))
    if not slacks or len(corners) != len(slacks):
        raise Unread(f"{path}: {len(slacks)} slacks and {len(corners)} corners in {title!r}")
    unknown = set(corners) - {"slow", "fast"}
    if unknown:
        raise Unread(f"{path}: unknown corner {sorted(unknown)} in {title!r}")
    return min(slacks)


def main(route_log, finish_report, drc_database):
    try:
        routing, antenna = route_violations(route_log)
        drc = drc_violations(drc_database)
        setup = worst_slack(finish_report, "finish report_checks -path_delay max")
        hold = worst_slack(finish_report, "finish report_checks -path_delay min")
    except Unread as error:
        print(f"flow reports: {error}", file=sys.stderr)
        return 1
    print(f"routing_violations = {routing}")
    print(f"antenna_violations = {antenna}")
    print(f"drc_violations = {drc}")
    print(f"violations = {routing + antenna + drc}")
    print(f"setup_slack_ns = {setup:.2f}")
    print(f"hold_slack_ns = {hold:.2f}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: reports.py ROUTE.log FINISH.rpt DRC.lyrdb")
    sys.exit(main(*sys.argv[1:]))
