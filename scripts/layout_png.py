# ----------------------------------------------------------------------------
# layout_png.py    Picture of a layout for the datasheet
# ----------------------------------------------------------------------------
# Usage: layout_png.py LAYOUT.gds CELL LAYERS.lyp OUT.png [WIDTH]

import sys

import klayout.db as db
import klayout.lay as lay


def main(arguments):
    if len(arguments) not in (4, 5):
        raise SystemExit("usage: layout_png.py LAYOUT.gds CELL LAYERS.lyp OUT.png [WIDTH]")
    gds, cell, layers, out = arguments[:4]
    width = int(arguments[4]) if len(arguments) == 5 else 1200

    view = lay.LayoutView()
    view.load_layout(gds, True)
    layout = view.cellview(0).layout()
    top = layout.cell(cell)
    if top is None:
        raise SystemExit(f"{gds} has no cell {cell}")
    view.select_cell(top.cell_index(), 0)
    view.load_layer_props(layers)
    view.max_hier()

    # height from the cell's aspect
    box = top.dbbox()
    height = max(200, int(width * box.height() / box.width()))
    view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(out, width, height)


if __name__ == "__main__":
    main(sys.argv[1:])
