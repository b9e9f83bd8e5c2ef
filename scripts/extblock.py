"""Adds EXTBlock over the rppd resistors of a GDS that Magic wrote without it."""

import sys

import klayout.db as db

GAT_POLY = (5, 0)
POLY_RES = (128, 0)
EXT_BLOCK = (111, 0)

# Magic's own rule for this layer grows the resistor body and its heads by 180 nm.
GROW_NM = 180


def add_extblock(source, target):
    """EXTBlock goes into the resistor's own cell, since a GDS reader builds each cell's devices
    from that cell's layers alone."""
    layout = db.Layout()
    layout.read(source)
    count = 0
    for cell in layout.each_cell():
        poly = db.Region(cell.shapes(layout.layer(*GAT_POLY)))
        marker = db.Region(cell.shapes(layout.layer(*POLY_RES)))
        if marker.is_empty():
            continue
        resistor = (marker + poly.interacting(marker)).merged()
        cell.shapes(layout.layer(*EXT_BLOCK)).insert(resistor.sized(GROW_NM).merged())
        count += marker.count()
    if count == 0:
        raise SystemExit(f"extblock: no rppd body in {source}")
    layout.write(target)
    return count


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: python3 scripts/extblock.py MAGIC.gds OUT.gds")
    add_extblock(sys.argv[1], sys.argv[2])
