"""Render the routed search GDS to a PNG for the documents (run with $PYTHON_EXE, which has klayout)."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "layout"))
from png import render

# Only the diffusion, poly and routing layers are drawn. The wells, implants and
# metal fill would cover the cells.
SHOWN = {"diff.drawing", "poly.drawing", "li1.drawing", "met1.drawing", "met2.drawing",
         "met3.drawing", "met4.drawing", "met5.drawing", "via.drawing", "via2.drawing", "prBoundary.boundary"}


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: png.py LAYOUT.gds OUT.png")
    render(sys.argv[1], sys.argv[2], 800, lambda props: props.name.split(" - ")[0].strip() in SHOWN, text=False)
