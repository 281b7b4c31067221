#!/usr/bin/python3
"""Tests of the logic bench's reset test and of the flow's report reader, on cases with known answers."""

import os
import re
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FLOW_CASES = os.path.join(ROOT, "tests/cases/flow")

# case: figures it must print, or None where the reader must refuse the reports
FLOW_EXPECTED = {
    "clean": {"violations": 0, "setup_slack_ns": 48997.44, "hold_slack_ns": 0.11},
    "worst_first": {"violations": 0, "setup_slack_ns": 12.50, "hold_slack_ns": -0.05},
    "violations": {"routing_violations": 3, "antenna_violations": 3, "drc_violations": 2, "violations": 8},
    "no_corner": None,
    "no_hold": None,
    "no_drc": None,
    "drc_cut": None,
    "route_unfinished": None,
}


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (-?[0-9.]+)$", text, re.MULTILINE)}


def flow_case(name, expected):
    folder = os.path.join(FLOW_CASES, name)
    files = [os.path.join(folder, file) for file in ("5_2_route.log", "6_finish.rpt", "6_drc.lyrdb")]
    run = subprocess.run([sys.executable, os.path.join(ROOT, "flow/reports.py"), *files],
                         capture_output=True, text=True)
    printed = figures(run.stdout)
    if expected is None:
        if run.returncode == 0 or printed:
            return f"reports accepted, printed {printed}"
        return None
    if run.returncode != 0:
        return f"reports refused: {run.stderr.strip()}"
    wrong = {key: printed.get(key) for key, value in expected.items() if printed.get(key) != value}
    return f"expected {expected}, got {wrong}" if wrong else None


def reset_case():
    """A search with half left out of the reset: the reset test must count unknown outputs."""
    with tempfile.TemporaryDirectory() as work:
        run = subprocess.run([os.path.join(ROOT, "tb/logic.sh"), "tests/cases/logic/search_half_unknown.sv"],
                             cwd=ROOT, env={**os.environ, "SIGNOFF_DIR": work}, capture_output=True, text=True)
        printed = figures(run.stdout)
        if run.returncode != 0:
            return f"logic bench stopped: {run.stderr.strip()}"
        if not printed.get("unknown_outputs", 0) > 0:
            return f"unknown outputs not counted: {printed}"
        with open(os.path.join(work, "reset_test.log")) as log:
            if not re.search(r"UNKNOWN .*: half$", log.read(), re.MULTILINE):
                return "half not named as the unknown output"
    return None


def broken_case():
    """RTL that does not compile: the logic bench must stop and print no figure."""
    with tempfile.TemporaryDirectory() as work:
        run = subprocess.run([os.path.join(ROOT, "tb/logic.sh"), "tests/cases/logic/search_broken.sv"],
                             cwd=ROOT, env={**os.environ, "SIGNOFF_DIR": work}, capture_output=True, text=True)
    if run.returncode == 0 or figures(run.stdout):
        return f"logic bench passed a compile error, printed {figures(run.stdout)}"
    return None


def main():
    results = [(f"flow reports {name}", flow_case(name, expected)) for name, expected in FLOW_EXPECTED.items()]
    results.append(("reset test, half left unknown", reset_case()))
    results.append(("logic bench, RTL that does not compile", broken_case()))
    for name, error in results:
        print(f"{'FAIL' if error else 'ok  '} {name}" + (f": {error}" if error else ""))
    failed = sum(1 for _, error in results if error)
    print(f"{len(results) - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
