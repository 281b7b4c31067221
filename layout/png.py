"""Render a built GDS to a PNG for the documents (run with $PYTHON_EXE, which has klayout)."""

import os
import sys

import klayout.lay as lay

# Layers hidden from the picture: they cover the whole cell and hide the devices.
HIDDEN = {"areaid", "hvi", "hvtp", "pwell", "nsdm", "psdm", "npc", "licon", "mcon", "via", "via2"}


def render(gds, png, width, visible, text=True):
    """Draw the top cell with the kit's colours, showing the layers that visible(props) accepts."""
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true" if text else "false")
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()

    layers = view.begin_layers()
    while not layers.at_end():
        props = layers.current()
        props.visible = props.source_layer >= 0 and visible(props)
        view.set_layer_properties(layers, props)
        layers.next()

    box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
    height = int(width * box.height() / box.width())
    view.save_image_with_options(png, width, height, 1, 1, 0, box, False)


def main(gds, png):
    render(gds, png, 1600, lambda props: props.name.split(".")[0].strip().lower() not in HIDDEN)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: png.py LAYOUT.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
