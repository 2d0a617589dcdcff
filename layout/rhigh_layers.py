"""Complete the rhigh resistors of a drawn cell's GDS.

Magic writes an rhigh resistor without its nSD (7/0) and EXTBlock (111/0), and reading the GDS back it then
finds no rhigh. The kit's PCell draws both where it draws pSD, so every cell that holds PolyRes (128/0) gets a
copy of its own pSD (14/0) on each, in place.

    python3 layout/rhigh_layers.py build/gds/CELL.gds ...
"""

import sys

import klayout.db as db

POLYRES, PSD, NSD, EXTBLOCK = (128, 0), (14, 0), (7, 0), (111, 0)


def mark(path):
    layout = db.Layout()
    layout.read(path)
    count = 0
    for cell in layout.each_cell():
        if cell.shapes(layout.layer(*POLYRES)).is_empty():
            continue
        psd = db.Region(cell.shapes(layout.layer(*PSD))).merged()
        cell.shapes(layout.layer(*NSD)).insert(psd)
        cell.shapes(layout.layer(*EXTBLOCK)).insert(psd)
        count += 1
    layout.write(path)
    return count


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("usage: rhigh_layers.py CELL.gds ...")
    for name in sys.argv[1:]:
        print(f"{name}: {mark(name)} rhigh cells")
