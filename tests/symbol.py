#!/usr/bin/env python3
"""The top-level symbol netlists to the sirtrim subcircuit with its ports in order."""
import os
import re
import subprocess
import sys

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
out = os.path.join(root, "build", "symbol")
os.makedirs(out, exist_ok=True)
netlist = os.path.join(out, "place_sirtrim.spice")
if os.path.exists(netlist):
    os.remove(netlist)

rcfile = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "xschem", "xschemrc")
subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", rcfile, "--tcl",
                f"set undo_type memory; append XSCHEM_LIBRARY_PATH :{root}/xschem",
                "-o", out, "-N", "place_sirtrim.spice",
                os.path.join(root, "tests", "cases", "symbol", "place_sirtrim.sch")],
               cwd=out, capture_output=True)
if not os.path.exists(netlist):
    sys.exit("symbol: xschem wrote no netlist")
text = open(netlist).read()

# ports of the subcircuit, continuation lines joined
spice = open(os.path.join(root, "spice", "sirtrim.spice")).read().replace("\n+", " ")
ports = re.search(r"^\.subckt sirtrim (.*)$", spice, re.M).group(1).split()

instance = re.search(r"^x1 (.*) sirtrim$", text, re.M)
include = re.search(r"^\.include (\S+)$", text, re.M)
failures = []
if not instance or instance.group(1).split() != ports:
    failures.append(f"instance pins {instance.group(1) if instance else None} differ from ports {ports}")
if not include or os.path.realpath(include.group(1)) != os.path.join(root, "spice", "sirtrim.spice"):
    failures.append(f"include {include.group(1) if include else None} is not spice/sirtrim.spice")
for failure in failures:
    print("symbol:", failure)
print(f"symbol: {len(ports)} ports, {len(failures)} failures")
sys.exit(1 if failures else 0)
