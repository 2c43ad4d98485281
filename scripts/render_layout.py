# ---------------------------------------------------------------------------
# render_layout.py  PNG picture of a built GDS cell
# ---------------------------------------------------------------------------
"""usage: render_layout.py GDS CELL PNG (run with the kit's KLayout Python, $PYTHON_EXE)"""

import os
import sys

import klayout.lay as lay

WIDTH, HEIGHT = 1000, 580


def main():
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    gds, cell, png = sys.argv[1:]
    if not os.path.isfile(gds):
        raise SystemExit(f"render_layout: no layout file {gds}")

    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    layout = view.cellview(0).layout()
    if layout.cell(cell) is None:
        raise SystemExit(f"render_layout: no cell {cell} in {gds}")
    view.select_cell(layout.cell(cell).cell_index(), 0)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)


if __name__ == "__main__":
    main()
