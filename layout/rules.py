#!/usr/bin/env python3
"""Latch-up tie distance (LU.b) and wide-metal spacing, measured on a GDS.

Usage: rules.py FILE.gds [CELL]. Prints one line per rule and class, exits 1 on a violation
and 2 on a file that cannot be read.
"""

import sys

import klayout.db as db
import numpy

# GDS layers from the kit's libs.tech/klayout/tech/sg13g2.lyp (drawing purpose)
ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0)}
TOPMETAL2 = (134, 0)

TIE_DISTANCE = 20.0
STEP = 0.5

# (name, layers, width above, parallel run above, least space), in um
SPACING = [
    ("Metal1 wider than 0.3 um", ["Metal1"], 0.3, 1.0, 0.22),
    *[(f"{name} wider than 0.39 um", [name], 0.39, 1.0, 0.24) for name in ("Metal2", "Metal3", "Metal4", "Metal5")],
    *[(f"{name} wider than 10 um", [name], 10.0, 10.0, 0.6) for name in METALS],
    ("TopMetal2 wider than 5 um", ["TopMetal2"], 5.0, 50.0, 5.0),
]


def region(layout, cell, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()


def samples(polygon, dbu):
    """The polygon's vertices and points along its edges every STEP um, in um."""
    points = []
    for edge in polygon.each_edge():
        length = edge.length() * dbu
        count = max(1, int(numpy.ceil(length / STEP)))
        for k in range(count):
            t = k / count
            points.append(((edge.p1.x + t * (edge.p2.x - edge.p1.x)) * dbu, (edge.p1.y + t * (edge.p2.y - edge.p1.y)) * dbu))
    return points


def distances(points, ties, dbu):
    """Distance of each point to the nearest tie edge. N+ and ties never overlap, so no point lies inside one."""
    starts, ends = [], []
    for polygon in ties.each():
        for edge in polygon.each_edge():
            starts.append((edge.p1.x * dbu, edge.p1.y * dbu))
            ends.append((edge.p2.x * dbu, edge.p2.y * dbu))
    if not starts:
        return numpy.full(len(points), numpy.inf)
    p = numpy.array(points)[:, None, :]
    a = numpy.array(starts)[None, :, :]
    d = numpy.array(ends)[None, :, :] - a
    t = numpy.clip(((p - a) * d).sum(axis=2) / numpy.maximum((d * d).sum(axis=2), 1e-12), 0, 1)
    return numpy.sqrt((((a + t[..., None] * d) - p) ** 2).sum(axis=2)).min(axis=1)


def latch_up(layout, cell):
    """LU.b: the farthest point of N+ active outside NWell from a contacted P+ tie outside NWell."""
    dbu = layout.dbu
    active = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    nwell = region(layout, cell, NWELL)
    contacts = region(layout, cell, CONT)
    nplus = (active - psd) - nwell
    ties = ((active & psd) - nwell).interacting(contacts)
    worst, place = 0.0, None
    for polygon in nplus.each():
        points = samples(polygon, dbu)
        found = distances(points, ties, dbu)
        k = int(numpy.argmax(found))
        if found[k] > worst:
            worst, place = float(found[k]), points[k]
    return worst, place


def wide_spacing(layout, cell, layers, width, run, space):
    """Least space under `space` between a part wider than `width` and any other shape of the layer
    over a parallel run above `run`, or None."""
    dbu = layout.dbu
    metal = db.Region()
    for name in layers:
        metal += region(layout, cell, METALS.get(name, TOPMETAL2))
    metal.merge()
    half = int(round(width / 2 / dbu))
    # opening by half the width keeps only the parts strictly wider than it
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return None
    pairs = metal.space_check(int(round(space / dbu)), False, db.Metrics.Projection, None, int(round(run / dbu)) + 1)
    worst, place = None, None
    for pair in pairs.each():
        touched = [db.Region(edge.bbox().enlarged(1, 1)) for edge in (pair.first, pair.second)]
        if not any(not (wide & near).is_empty() for near in touched):
            continue
        gap = pair.distance() * dbu
        if worst is None or gap < worst:
            worst, place = gap, (pair.bbox().center().x * dbu, pair.bbox().center().y * dbu)
    return None if worst is None else (worst, place)


def main(argv):
    if len(argv) < 2:
        print("usage: rules.py FILE.gds [CELL]", file=sys.stderr)
        return 2
    layout = db.Layout()
    try:
        layout.read(argv[1])
    except Exception as error:
        print(f"cannot read {argv[1]}: {error}", file=sys.stderr)
        return 2
    cell = layout.cell(argv[2]) if len(argv) > 2 else layout.top_cell()
    if cell is None:
        print(f"{argv[1]}: no such cell or no single top cell", file=sys.stderr)
        return 2

    failed = False
    worst, place = latch_up(layout, cell)
    if worst > TIE_DISTANCE:
        failed = True
        print(f"LU.b FAIL: N+ area {worst:.2f} um from the nearest substrate tie at ({place[0]:.2f}, {place[1]:.2f}), limit {TIE_DISTANCE:g} um")
    else:
        print(f"LU.b pass: farthest N+ point {worst:.2f} um from a substrate tie, limit {TIE_DISTANCE:g} um")

    for name, layers, width, run, space in SPACING:
        found = wide_spacing(layout, cell, layers, width, run, space)
        if found is None:
            print(f"{name}, run above {run:g} um, space {space:g} um: pass")
        else:
            failed = True
            gap, (x, y) = found
            print(f"{name}, run above {run:g} um, space {space:g} um: FAIL, {gap:.3f} um at ({x:.2f}, {y:.2f})")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
