#!/usr/bin/env python3
"""Adds EXTBlock over every rppd in a GDS from Magic, which leaves that layer out."""

import sys

import klayout.db as db

# layer map: libs.tech/klayout/tech/sg13g2.map
PSD = (14, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)


def main():
    path = sys.argv[1]
    layout = db.Layout()
    layout.read(path)
    psd = layout.layer(*PSD)
    polyres = layout.layer(*POLYRES)
    extblock = layout.layer(*EXTBLOCK)
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(polyres))
        if bodies.is_empty():
            continue
        # the resistor's own pSD covers its body and both heads, as the kit's PCell draws it
        cover = db.Region(cell.shapes(psd)).interacting(bodies)
        cell.shapes(extblock).insert(cover)
    layout.write(path)


if __name__ == "__main__":
    main()
