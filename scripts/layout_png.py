import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 1000


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: layout_png.py CELL.gds OUT.png")
    gds, png = argv[1], argv[2]
    if not os.path.isfile(gds) or os.path.getsize(gds) == 0:
        sys.exit(f"layout_png: no layout in {gds}")

    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    if top is None or top.bbox().empty():
        sys.exit(f"layout_png: {gds} holds no drawn cell")

    # keep the block's aspect
    box = top.dbbox()
    height = max(200, min(WIDTH, round(WIDTH * box.height() / box.width())))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH, height)
    if not os.path.isfile(png) or os.path.getsize(png) == 0:
        sys.exit(f"layout_png: KLayout wrote no {png}")


if __name__ == "__main__":
    main(sys.argv)
