#!/usr/bin/env python3
"""Tests of the benches' own measurements on signals with a known answer.

Each case in tests/cases/measure/ drives the bench's nodes with sources and names its bench in a
"* bench:" line. We append that bench's .control block unchanged, run ngspice and hold each figure
named in an "* expect:" line to its value, or expect the measurement to refuse ("* expect: refused").
A case with a "* known miss:" line is reported but does not fail the run.
"""
import pathlib
import re
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "measure"
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)(\s|$)")
EXPECT = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*\+-\s*([0-9.eE+-]+)$")


def control_block(bench):
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    start = text.find("\n.control")
    end = text.find("\n.endc", start)
    if start < 0 or end < 0:
        raise ValueError(f"bench {bench} has no .control block")
    return text[start + 1:end + len("\n.endc")]


def read_case(path):
    bench, expects, refused, miss = None, {}, False, None
    for line in path.read_text().splitlines():
        if line.startswith("* bench:"):
            bench = line.split(":", 1)[1].strip()
        elif line.startswith("* expect:"):
            what = line.split(":", 1)[1].strip()
            if what == "refused":
                refused = True
                continue
            match = EXPECT.match(what)
            if not match:
                raise ValueError(f"{path.name}: cannot read expectation '{what}'")
            expects[match[1]] = (float(match[2]), float(match[3]))
        elif line.startswith("* known miss:"):
            miss = line.split(":", 1)[1].strip()
    if bench is None or (not expects and not refused):
        raise ValueError(f"{path.name}: no bench or no expectation")
    return bench, expects, refused, miss


def figures(output):
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match[1]] = float(match[2])
    return found


def run_case(path):
    bench, expects, refused, miss = read_case(path)
    deck = path.read_text() + "\n" + control_block(bench) + "\n.end\n"
    with tempfile.TemporaryDirectory() as folder:
        deck_path = pathlib.Path(folder) / "case.sp"
        deck_path.write_text(deck)
        run = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=folder,
                             capture_output=True, text=True, timeout=600)
    output = run.stdout + run.stderr
    if refused:
        problems = [] if run.returncode != 0 else ["the measurement accepted a garbled input"]
    elif run.returncode != 0:
        problems = [f"ngspice exited with {run.returncode}"]
    else:
        found = figures(output)
        problems = []
        for name, (value, tolerance) in expects.items():
            if name not in found:
                problems.append(f"{name} not printed")
            elif abs(found[name] - value) > tolerance:
                problems.append(f"{name} = {found[name]:.6g}, expected {value:g} +- {tolerance:g}")
    return problems, miss


def main():
    cases = sorted(CASES.glob("*.sp"))
    if not cases:
        print("measure: no cases found")
        return 1
    failed = 0
    for path in cases:
        try:
            problems, miss = run_case(path)
        except (ValueError, OSError, subprocess.TimeoutExpired) as error:
            problems, miss = [str(error)], None
        if not problems:
            print(f"PASS  {path.stem}")
        elif miss:
            print(f"MISS  {path.stem}: {'; '.join(problems)} (listed: {miss})")
        else:
            print(f"FAIL  {path.stem}: {'; '.join(problems)}")
            failed += 1
    print(f"measure: {len(cases)} cases, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
