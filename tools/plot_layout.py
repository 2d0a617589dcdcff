"""Picture of the drawn core: every cell's GDS side by side, drawn with the kit's KLayout layer colours.

    python3 tools/plot_layout.py doc/core.png build/gds/rdrv.gds build/gds/qdrv.gds ...
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

SHOWN = {(1, 0), (5, 0), (31, 0), (32, 0), (8, 0), (10, 0), (30, 0), (36, 0), (126, 0)}
GAP_UM = 6.0


def core(paths):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")
    x = 0
    for path in paths:
        part = db.Layout()
        part.read(path)
        cell = layout.create_cell(part.top_cell().name)
        cell.copy_tree(part.top_cell())
        box = cell.bbox()
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x - box.left, -box.bottom)))
        x += box.width() + int(GAP_UM / layout.dbu)
    return layout


def main(out, paths):
    if not paths:
        sys.exit("usage: plot_layout.py OUT.png CELL.gds ...")
    layout = core(paths)
    path = os.path.join(os.path.dirname(out) or ".", ".core.gds")
    layout.write(path)
    view = lay.LayoutView()
    view.load_layout(path, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.max_hier()
    view.zoom_fit()
    view.save_image(out, 1600, 400)
    os.remove(path)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2:])
