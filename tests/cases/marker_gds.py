"""Write or read the small GDS cases of the thick-oxide tests.

    marker_gds.py write two PATH    two ThickGateOx squares 5 um apart in a child cell
    marker_gds.py write none PATH   Metal1 only, no ThickGateOx
    marker_gds.py count PATH        prints the number of merged ThickGateOx polygons
"""

import sys

import klayout.db as db


def write(kind, path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    if kind == "two":
        child = layout.create_cell("device")
        oxide = layout.layer(44, 0)
        child.shapes(oxide).insert(db.Box(0, 0, 2000, 2000))
        top.insert(db.CellInstArray(child.cell_index(), db.Trans(0, 0)))
        top.insert(db.CellInstArray(child.cell_index(), db.Trans(7000, 0)))
    elif kind != "none":
        sys.exit(f"marker_gds: unknown case {kind}")
    top.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 9000, 300))
    layout.write(path)


def count(path):
    layout = db.Layout()
    layout.read(path)
    region = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(44, 0)))
    region.merge()
    print(region.count())


if __name__ == "__main__":
    if sys.argv[1:2] == ["write"] and len(sys.argv) == 4:
        write(sys.argv[2], sys.argv[3])
    elif sys.argv[1:2] == ["count"] and len(sys.argv) == 3:
        count(sys.argv[2])
    else:
        sys.exit(__doc__)
