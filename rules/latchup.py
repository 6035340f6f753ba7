# Latch-up measure

import argparse
import heapq
import math
import sys

import klayout.db as db

from gds import GdsError as MeasureError
from gds import corners, kit_layers, many, read_layout, um
from gds import boxes as boxes_of

# Layers of the kit, of which GatPoly alone may be absent
LAYERS = kit_layers("Activ", "GatPoly", "Cont", "pSD", "NWell", "Metal1")
REQUIRED = ("Activ", "pSD", "NWell", "Cont", "Metal1")
TEXT = (8, 25)
SUPPLY = "VSS"

# LU.b: largest distance from any part of N+ outside an n-well to a substrate tie, in um
LIMIT = 20.0

# Gap between the bounds of a reported distance, and the tighter gap that settles an area on the limit, in um
TOLERANCE = 0.0001
VERDICT_TOLERANCE = 1e-6

# Split the long side of a cell stretched past this ratio, so that both sides shrink and the bounds meet
STRETCH = 1024

# Splits of one area before its verdict is called undecided. The areas of the cell settle in well
# under a hundred splits each, and an area 10 um long on the ridge between two ties at exactly the
# limit needs about 12,000, so a count past this means bounds that will not meet.
SPLITS = 50000

BOXES_SHOWN = 3


def boxes(region, dbu):
    return boxes_of(region, dbu, BOXES_SHOWN)


def layer_region(layout, top, name):
    layer, datatype = LAYERS[name]
    index = layout.find_layer(layer, datatype)
    if index is None:
        if name in REQUIRED:
            raise MeasureError(f"layer {name} ({layer}/{datatype}) is missing")
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


def rectangles(region, what, dbu):
    """The rectangles that make up a Manhattan region."""
    found = []
    for piece in region.decompose_trapezoids_to_region().each():
        if not piece.is_box():
            raise MeasureError(f"{what} is not Manhattan near {corners(piece.bbox(), dbu)}")
        found.append(piece.bbox())
    return found


def vss_ties(layout, top, regions, dbu):
    """The p+ substrate active that reaches a VSS label through Cont and Metal1, and the p+ that does not."""
    p_plus = (regions["Activ"] & regions["pSD"]) - regions["NWell"]
    p_plus.merge()
    if p_plus.is_empty():
        raise MeasureError("no p+ active outside NWell (Activ AND pSD NOT NWell)")

    # Read the supply labels of the top cell
    index = layout.find_layer(*TEXT)
    if index is None:
        raise MeasureError(f"no label {SUPPLY}: the Metal1 text layer {TEXT[0]}/{TEXT[1]} is missing")
    shapes = top.begin_shapes_rec(index)
    shapes.max_depth = 0
    texts = db.Texts(shapes)
    spots = [text for text in texts.each() if text.string == SUPPLY]
    if not spots:
        raise MeasureError(f"no label {SUPPLY} on Metal1 text ({TEXT[0]}/{TEXT[1]}) in the top cell")

    # Trace the nets on pieces without holes, because a merged ring with holes
    # joined the nets inside it to the ring's own in KLayout 0.30.12
    pieces = {
        "tie": p_plus.decompose_trapezoids_to_region(),
        "Cont": regions["Cont"].decompose_trapezoids_to_region(),
        "Metal1": regions["Metal1"].decompose_trapezoids_to_region(),
    }
    extraction = db.LayoutToNetlist(top.name, layout.dbu)
    for name, region in pieces.items():
        extraction.register(region, name)
        extraction.connect(region)
    extraction.register(texts, "Metal1.text")
    extraction.connect(pieces["tie"], pieces["Cont"])
    extraction.connect(pieces["Cont"], pieces["Metal1"])
    extraction.connect(pieces["Metal1"], texts)
    extraction.extract_netlist()
    circuit = extraction.netlist().top_circuit()

    # Gather the p+ of every net that carries the label
    tied = db.Region()
    labelled = 0
    for net in circuit.each_net():
        found = db.Shapes()
        extraction.shapes_of_net(net, texts, True, found)
        if not any(shape.is_text() and shape.text_string == SUPPLY for shape in found.each()):
            continue
        labelled += 1
        tied += extraction.shapes_of_net(net, pieces["tie"], True)
    if labelled == 0:
        spot = spots[0].bbox().center()
        raise MeasureError(f"the label {SUPPLY} at ({um(spot.x, dbu)}, {um(spot.y, dbu)}) lies on no Metal1 shape")
    ties = p_plus.interacting(tied)
    untied = p_plus - ties
    if ties.is_empty():
        raise MeasureError(f"no substrate tie: none of {many(p_plus.count(), 'p+ piece')} outside NWell reaches "
                           f"the {SUPPLY} label through Cont and Metal1 ({boxes(p_plus, dbu)})")
    return ties, untied


def reach(tie, x, y):
    """Distance from a point to a rectangle."""
    dx = max(tie.left - x, 0.0, x - tie.right)
    dy = max(tie.bottom - y, 0.0, y - tie.top)
    return math.hypot(dx, dy)


def nearest(ties, x, y):
    return min(reach(tie, x, y) for tie in ties)


def closest_reach(tie, cell):
    """Least distance from a rectangle to a cell."""
    left, bottom, right, top = cell
    dx = max(tie.left - right, 0.0, left - tie.right)
    dy = max(tie.bottom - top, 0.0, bottom - tie.top)
    return math.hypot(dx, dy)


def farthest_reach(tie, cell):
    """Greatest distance from a rectangle to a point of a cell, found at one of the cell's corners."""
    left, bottom, right, top = cell
    dx = max(tie.left - left, 0.0, right - tie.right)
    dy = max(tie.bottom - bottom, 0.0, top - tie.top)
    return math.hypot(dx, dy)


def cell_bounds(cell, ties):
    """Upper bound of the distance to the nearest tie over a cell, the ties that can be nearest
    within it, and the farthest of its corners and centre, a point whose distance is a lower bound.

    The distance to one rectangle is convex, so over the cell it peaks at a corner, and the least
    of those peaks bounds the distance to the nearest tie. The distance to the nearest tie moves
    no faster than the point, so its value at the centre plus half the diagonal bounds it too."""
    left, bottom, right, top = cell
    high = min(farthest_reach(tie, cell) for tie in ties)
    near = [tie for tie in ties if closest_reach(tie, cell) <= high]
    x = (left + right) / 2
    y = (bottom + top) / 2
    centre = nearest(near, x, y)
    high = min(high, centre + math.hypot(right - left, top - bottom) / 2)
    low = (centre, x, y)
    for spot in ((left, bottom), (right, bottom), (left, top), (right, top)):
        distance = nearest(near, *spot)
        if distance > low[0]:
            low = (distance, *spot)
    return high, near, low


def halves(cell):
    left, bottom, right, top = cell
    middle_x = (left + right) / 2
    middle_y = (bottom + top) / 2
    across = ((left, bottom, middle_x, top), (middle_x, bottom, right, top))
    along = ((left, bottom, right, middle_y), (left, middle_y, right, top))
    return across, along


def measure(pieces, ties, limit, tolerance, verdict_tolerance, splits=SPLITS):
    """Largest distance from a point of the pieces to the nearest tie: (low, high, x, y), with the
    distance at (x, y) equal to low and no point of the pieces farther than high. The gap closes
    to the tolerance, or to the verdict tolerance while the limit lies inside it."""
    queue = []
    order = 0
    best = (-1.0, 0.0, 0.0)
    count = 0

    # Seed one cell per rectangle
    for piece in pieces:
        cell = (float(piece.left), float(piece.bottom), float(piece.right), float(piece.top))
        high, near, low = cell_bounds(cell, ties)
        best = max(best, low)
        heapq.heappush(queue, (-high, order, cell, near))
        order += 1

    # Split the cell of the highest bound until the bounds meet
    while queue:
        high = -queue[0][0]
        gap = high - best[0]
        if high <= best[0] or gap <= verdict_tolerance:
            break
        if gap <= tolerance and not best[0] <= limit < high:
            break
        if count == splits:
            raise MeasureError(f"undecided: the bounds {best[0]:.10g} and {high:.10g} did not meet within {splits} "
                               f"splits of the area from ({pieces[0].left:g}, {pieces[0].bottom:g})")
        count += 1
        _, _, cell, near = heapq.heappop(queue)
        left, bottom, right, top = cell
        width = right - left
        height = top - bottom
        choices = []
        for split in halves(cell):
            bounds = [cell_bounds(half, near) for half in split]
            choices.append((sorted((bound[0] for bound in bounds), reverse=True), split, bounds))
        across, along = choices
        if width > STRETCH * height:
            chosen = across
        elif height > STRETCH * width:
            chosen = along
        elif across[0] != along[0]:
            chosen = min(across, along, key=lambda choice: choice[0])
        else:
            chosen = across if width >= height else along
        for half, (half_high, half_near, low) in zip(chosen[1], chosen[2]):
            best = max(best, low)
            if half_high > best[0]:
                heapq.heappush(queue, (-half_high, order, half, half_near))
                order += 1
    high = max(best[0], -queue[0][0]) if queue else best[0]
    return best[0], high, best[1], best[2]


def fails(low, high, limit, verdict_tolerance):
    """An area fails unless its bound lies within the limit or the bounds meet at or under it."""
    return high > limit and not (high - low <= verdict_tolerance and low <= limit)


def main(path):
    layout, top = read_layout(path)
    dbu = layout.dbu
    regions = {name: layer_region(layout, top, name) for name in LAYERS}
    print(f"latchup of {path}: cell {top.name}, LU.b limit {LIMIT:g} um from N+ outside NWell, split by GatPoly, "
          f"to p+ ties on {SUPPLY}")

    # Find the ties
    ties, untied = vss_ties(layout, top, regions, dbu)
    tie_boxes = rectangles(ties, "the tie", dbu)
    print(f"ties: {many(ties.count(), 'p+ piece')} tied to {SUPPLY} through Cont and Metal1, "
          f"{many(len(tie_boxes), 'rectangle')}, box {corners(ties.bbox(), dbu)}")
    if not untied.is_empty():
        print(f"untied: {many(untied.count(), 'p+ piece')} outside NWell with no path to {SUPPLY}, not counted: "
              f"{boxes(untied, dbu)}")

    # Take N+ as the Activ that pSD leaves; the kit implants N+ wherever pSD
    # is not drawn, so nSD (7/0) plays no part
    n_plus = regions["Activ"] - regions["pSD"] - regions["NWell"] - regions["GatPoly"]
    n_plus.merge()
    areas = sorted(n_plus.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))
    if not areas:
        raise MeasureError("no N+ area outside NWell (Activ NOT pSD NOT NWell NOT GatPoly) to measure")
    print(f"areas: measuring {many(len(areas), 'N+ area')} to within {TOLERANCE * 1000:g} nm")

    # Measure every area
    limit = LIMIT / dbu
    failures = []
    worst = None
    for polygon in areas:
        box = polygon.bbox()
        pieces = rectangles(db.Region(polygon), f"the N+ area {corners(box, dbu)}", dbu)
        low, high, x, y = measure(pieces, tie_boxes, limit, TOLERANCE / dbu, VERDICT_TOLERANCE / dbu)
        if worst is None or low > worst[0]:
            worst = (low, x, y, box)
        if fails(low, high, limit, VERDICT_TOLERANCE / dbu):
            line = (f"FAIL area {corners(box, dbu)}: {low * dbu:.3f} um from its point ({x * dbu:.3f}, "
                    f"{y * dbu:.3f}) to the nearest tie, over {LIMIT:g} um")
            print(line)
            failures.append(line)
    low, x, y, box = worst
    print(f"worst: {low * dbu:.3f} um at ({x * dbu:.3f}, {y * dbu:.3f}), area {corners(box, dbu)}")
    if failures:
        print(f"FAIL latchup LU.b: {many(len(failures), 'N+ area')} of {len(areas)} farther than {LIMIT:g} um "
              f"from a tie")
        return 1
    print(f"ok latchup LU.b: {many(len(areas), 'N+ area')} within {LIMIT:g} um of a tie, worst {low * dbu:.3f} um")
    return 0


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Own measure of the kit's latch-up rule LU.b")
    parser.add_argument("gds")
    options = parser.parse_args()
    try:
        status = main(options.gds)
    except MeasureError as error:
        print(f"FAIL latchup: {error}")
        sys.exit(1)
    sys.exit(status)
