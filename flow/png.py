"""Render the routed search GDS to a PNG for the documents (run with $PYTHON_EXE, which has klayout)."""

import os
import sys

import klayout.lay as lay

# Only the diffusion, poly and routing layers are drawn. The wells, implants and
# metal fill would cover the cells.
SHOWN = {"diff.drawing", "poly.drawing", "li1.drawing", "met1.drawing", "met2.drawing",
         "met3.drawing", "met4.drawing", "met5.drawing", "via.drawing", "via2.drawing", "prBoundary.boundary"}


def main(gds, png, width=800):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()

    layers = view.begin_layers()
    while not layers.at_end():
        props = layers.current()
        name = props.name.split(" - ")[0].strip()
        props.visible = props.source_layer >= 0 and name in SHOWN
        view.set_layer_properties(layers, props)
        layers.next()

    box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
    height = int(width * box.height() / box.width())
    view.save_image_with_options(png, width, height, 1, 1, 0, box, False)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: png.py LAYOUT.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
