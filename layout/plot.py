"""PNG of a drawn cell with the kit's layer colours.

Usage: $PYTHON_EXE layout/plot.py IN.gds CELL OUT.png [WIDTH_PX]
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(source, cell, target, width=900):
    layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if not os.path.isfile(layers):
        sys.exit(f"plot: no layer properties at {layers}")

    view = lay.LayoutView()
    index = view.load_layout(source, True)
    layout = view.cellview(index).layout()
    top = layout.cell(cell)
    if top is None:
        sys.exit(f"plot: {source} holds no cell {cell}")
    view.select_cell(top.cell_index(), index)
    view.load_layer_props(layers)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()

    box = top.dbbox()
    height = int(width * box.height() / box.width())
    view.save_image(target, width, height)
    print(f"plot: {cell} {box.width():.1f} x {box.height():.1f} um in {target}")


if __name__ == "__main__":
    if len(sys.argv) not in (4, 5):
        sys.exit("usage: plot.py IN.gds CELL OUT.png [WIDTH_PX]")
    main(sys.argv[1], sys.argv[2], sys.argv[3], *(int(arg) for arg in sys.argv[4:]))
