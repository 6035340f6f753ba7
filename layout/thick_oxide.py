"""Draw one thick-oxide marker over every device of a Magic-written cell.

Magic's GDS output gives each device its own ThickGateOx shape, so a cell
of several rows ends with several.  This adds one rectangle in the top cell
over the bounding box of those shapes, so that the merged marker is one
polygon, and fails where the file holds no ThickGateOx at all.

Usage: python3 layout/thick_oxide.py CELL.gds
"""

import sys

import klayout.db as db

THICK_OXIDE = (44, 0)


def main(path):
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        sys.exit(f"thick_oxide: {path} has {len(tops)} top cells, not one")
    top = tops[0]
    layer = layout.layer(*THICK_OXIDE)
    marker = db.Region(top.begin_shapes_rec(layer))
    if marker.is_empty():
        sys.exit(f"thick_oxide: {path} has no ThickGateOx shape")
    top.shapes(layer).insert(marker.bbox())
    merged = db.Region(top.begin_shapes_rec(layer))
    merged.merge()
    if merged.count() != 1:
        sys.exit(f"thick_oxide: marker is {merged.count()} polygons, not one")
    layout.write(path)
    print(f"thick_oxide: one marker {marker.bbox()} in {top.name}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: thick_oxide.py CELL.gds")
    main(sys.argv[1])
