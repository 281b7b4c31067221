"""Place the drawn blocks side by side and render them for the documents.

Run with $PYTHON_EXE, which has klayout: blocks.py OUT.gds OUT.png BLOCK.gds... [+ BLOCK.gds...]
A "+" starts a new row below the ones before it.
"""

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from png import HIDDEN, render  # noqa: E402

GAP_UM = 20.0


def place(blocks, out_gds):
    """One cell holding each block's tree, left to right in the given order, each row's bottoms
    aligned, and each row below the one before it."""
    plan = db.Layout()
    plan.dbu = 0.001
    top = plan.create_cell("block_plan")
    x = 0.0
    row_top = 0.0
    row_height = 0.0
    for path in blocks:
        if path == "+":
            row_top -= row_height + GAP_UM
            x = 0.0
            row_height = 0.0
            continue
        source = db.Layout()
        source.read(path)
        tops = source.top_cells()
        if len(tops) != 1:
            sys.exit(f"{path}: expected one top cell, found {len(tops)}")
        # copy_tree gives the block's subcells new names where they repeat between blocks
        cell = plan.create_cell(tops[0].name)
        cell.copy_tree(tops[0])
        box = cell.dbbox()
        if box.empty():
            sys.exit(f"{path}: the top cell is empty")
        shift = db.DTrans(x - box.left, row_top - box.top)
        top.insert(db.DCellInstArray(cell.cell_index(), shift))
        x += box.width() + GAP_UM
        row_height = max(row_height, box.height())
    plan.write(out_gds)


def main(arguments):
    if len(arguments) < 3:
        sys.exit("usage: blocks.py OUT.gds OUT.png BLOCK.gds... [+ BLOCK.gds...]")
    out_gds, out_png, blocks = arguments[0], arguments[1], arguments[2:]
    place(blocks, out_gds)
    render(out_gds, out_png, 1600, lambda props: props.name.split(".")[0].strip().lower() not in HIDDEN)


if __name__ == "__main__":
    main(sys.argv[1:])
