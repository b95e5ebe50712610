"""Add the EXTBlock layer that Magic leaves out around rppd resistors."""

import sys

import klayout.db as db

GATPOLY = (5, 0)
SALBLOCK = (28, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)


def add_extblock(path):
    layout = db.Layout()
    layout.read(path)
    grow = int(round(0.18 / layout.dbu))
    merge = int(round(0.155 / layout.dbu))
    added = 0

    # cover each resistor body and its heads in its own cell, as Magic's rule does
    for cell in layout.each_cell():
        poly = db.Region(cell.shapes(layout.layer(*GATPOLY)))
        poly += db.Region(cell.shapes(layout.layer(*POLYRES)))
        poly.merge()
        salblock = db.Region(cell.shapes(layout.layer(*SALBLOCK)))
        bodies = poly.interacting(salblock)
        if bodies.is_empty():
            continue
        block = bodies.sized(grow).sized(merge).sized(-merge)
        cell.shapes(layout.layer(*EXTBLOCK)).insert(block)
        added += block.count()
    layout.write(path)
    print(f"extblock: {added} regions added to {path}")


if __name__ == "__main__":
    for name in sys.argv[1:]:
        add_extblock(name)
