# Layout plot

"""Render GDS files side by side into one small PNG with KLayout in batch mode.

    python layout/plot.py OUT.png A.gds B.gds ...
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 1200
SPACE = 4.0        # um between cells
LAYER_PROPERTIES = "sky130A/libs.tech/klayout/tech/sky130A.lyp"
SHOWN = {"64/20", "65/20", "65/44", "66/20", "67/20", "68/20", "69/20", "70/20", "71/20", "72/20", "89/44"}


def merge(paths):
    """Place the top cell of each GDS side by side in one layout."""
    merged = db.Layout()
    merged.dbu = 0.001
    top = merged.create_cell("plot")
    x = 0.0
    for path in paths:
        source = db.Layout()
        source.read(path)
        cell = merged.create_cell(source.top_cell().name)
        cell.copy_tree(source.top_cell())
        bounds = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - bounds.left, -bounds.bottom)))
        print(f"plot: {path} is {bounds.width():.1f} by {bounds.height():.1f} um")
        x += bounds.width() + SPACE
    return merged


def layer_properties():
    """The kit's layer colours, from the kit under PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("plot: PDK_ROOT is not set, so the kit's layer colours cannot be found")
    path = os.path.join(root, LAYER_PROPERTIES)
    if not os.path.exists(path):
        sys.exit(f"plot: the kit has no layer properties at {path}")
    return path


def render(layout, out, properties):
    """Draw the merged layout with the kit's colours and save it as a PNG."""
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.show_layout(layout, False)
    view.load_layer_props(properties)
    # only the layers a reader needs, so the devices stay readable
    for node in view.each_layer():
        source = f"{node.source_layer}/{node.source_datatype}"
        node.visible = source in SHOWN
    view.max_hier()
    view.zoom_fit()
    # height from the cells' own aspect, with a small margin
    bounds = layout.top_cell().dbbox()
    height = int(WIDTH * bounds.height() / bounds.width() * 1.1) + 20
    view.save_image(out, WIDTH, height)
    print(f"plot: wrote {out}")


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit(__doc__)
    properties = layer_properties()
    render(merge(sys.argv[2:]), sys.argv[1], properties)
