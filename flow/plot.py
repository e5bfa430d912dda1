"""Render the routed controller's GDS to a PNG: plot.py LAYOUT PNG."""

import os
import sys

import klayout.lay as lay

WIDTH_PX = 400
LAYER_PROPERTIES = os.path.join(
    os.environ.get("FLOW_HOME", "/opt/orfs/flow"), "platforms", "ihp-sg13g2", "sg13g2.lyp")


def plot(gds, png, width=WIDTH_PX):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, LAYER_PROPERTIES, True)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    view.save_image(png, width, int(width * box.height() / box.width()))


if __name__ == "__main__":
    plot(sys.argv[1], sys.argv[2])
