"""Render a GDS to a PNG with KLayout: plot.py LAYOUT PNG [x1 y1 x2 y2] (window in um)."""

import sys

import klayout.lay as lay

WIDTH_PX = 420


def plot(gds, png, window=None):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.max_hier()
    if window:
        import klayout.db as db
        view.zoom_box(db.DBox(*window))
    else:
        view.zoom_fit()
    box = view.active_cellview().cell.dbbox() if not window else view.box()
    height = int(WIDTH_PX * box.height() / box.width())
    view.save_image(png, WIDTH_PX, max(height, 200))


if __name__ == "__main__":
    plot(sys.argv[1], sys.argv[2], [float(v) for v in sys.argv[3:7]] if len(sys.argv) > 6 else None)
