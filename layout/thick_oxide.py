# Thick-oxide marker

import sys

import klayout.db as db

THICK_OXIDE = (44, 0)


def main(path):
    # Cover every device with one rectangle, because Magic writes one
    # ThickGateOx shape per device and the rows lie too far apart to merge.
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
