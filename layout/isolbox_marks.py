"""Mark each deep n-well of a drawn cell as the kit's isolbox device in its GDS.

Magic writes the deep n-well (nBuLay, 32/0) of an isolated p-well but not the diode recognition layer
(Recog.diode, 99/31) nor the text that names the device (TEXT, 63/0), which the kit's KLayout LVS deck
needs to extract an isolbox. This adds both on the closing n-well ring of every nBuLay shape of the top
cell (nBuLay and NWell), in place: the marker must not cover the isolated p-well, where the deck would
take each nMOS diffusion for an antenna diode.

    python3 layout/isolbox_marks.py build/gds/CELL.gds ...
"""

import sys

import klayout.db as db

NBULAY, NWELL, RECOG_DIODE, TEXT = (32, 0), (31, 0), (99, 31), (63, 0)


def mark(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    nbulay = db.Region(top.begin_shapes_rec(layout.layer(*NBULAY))).merged()
    nwell = db.Region(top.begin_shapes_rec(layout.layer(*NWELL))).merged()
    recog = top.shapes(layout.layer(*RECOG_DIODE))
    text = top.shapes(layout.layer(*TEXT))
    for polygon in nbulay.each():
        ring = (db.Region(polygon) & nwell).merged()
        if ring.is_empty():
            raise SystemExit(f"{path}: a deep n-well at {polygon.bbox()} has no n-well ring")
        recog.insert(ring)
        corner = polygon.bbox().p1
        text.insert(db.Text("isolbox", db.Trans(corner.x + 200, corner.y + 200)))
    layout.write(path)
    return nbulay.count()


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("usage: isolbox_marks.py CELL.gds ...")
    for name in sys.argv[1:]:
        print(f"{name}: {mark(name)} isolbox")
