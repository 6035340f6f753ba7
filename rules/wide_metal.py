# Wide-metal space

import argparse
import sys

import klayout.db as db

from gds import GdsError as WideMetalError
from gds import kit_layers, many, read_layout, um

# Metal layers of the kit (layers_def.drc, sg13g2.lyp), bottom up
LAYERS = kit_layers("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
REQUIRED = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")

# Inductor marker, whose TopMetal2 the kit leaves out of the wide lines of TM2.bR
INDUCTOR = (27, 0)

# Rules by layer: name, width, run and space in um (sg13g2_tech_default.json).
# The kit's deck (5_16_metal1.drc, 5_17_metaln.drc, 5_25_topmetal2.drc) gives
# them this meaning:
# - a wide part is what survives sizing the layer down and up by half the
#   width, so a line is wide where its width is above the figure, strictly:
#   a line of exactly 0.3 um vanishes when sized down by 0.15 um;
# - the run is the projection of a neighbour's edge onto a facing edge of the
#   wide part, and counts when above the figure, strictly: the deck asks for a
#   projection of at least the figure plus 0.001 um, one grid step;
# - a neighbour is any edge of the layer facing a wide edge, of another
#   polygon or of the same one across a notch, and its space passes when at
#   least the figure: the deck flags spaces below it.
RULES = {
    "Metal1": [("M1.e", 0.3, 1.0, 0.22), ("M1.f", 10.0, 10.0, 0.6)],
    "Metal2": [("M2.e", 0.39, 1.0, 0.24), ("M2.f", 10.0, 10.0, 0.6)],
    "Metal3": [("M3.e", 0.39, 1.0, 0.24), ("M3.f", 10.0, 10.0, 0.6)],
    "Metal4": [("M4.e", 0.39, 1.0, 0.24), ("M4.f", 10.0, 10.0, 0.6)],
    "Metal5": [("M5.e", 0.39, 1.0, 0.24), ("M5.f", 10.0, 10.0, 0.6)],
    "TopMetal1": [],
    "TopMetal2": [("TM2.bR", 5.0, 50.0, 5.0)],
}

# Neighbours are sought within twice the layer's largest space figure, so
# that a space on the figure or some way above it still shows its margin
REACH_FACTOR = 2


def spot(centre, dbu):
    return f"({um(centre.x, dbu)}, {um(centre.y, dbu)})"


def figure(value):
    return f"{value:g}"


def layer_region(layout, top, spec):
    """The merged shapes of one layer over the whole hierarchy, or None when absent."""
    index = layout.find_layer(*spec)
    if index is None:
        return None
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


def facing(pair):
    """The run of a pair, the length over which its edges face each other, and the centre of the gap there.

    The edges of a euclidian pair reach past the run towards the corners, but
    both cover it, so the overlap of their projections is the run itself."""
    first = pair.first
    second = pair.second
    length = first.length()
    if length == 0:
        return 0.0, pair.bbox().center()
    direction = first.d()
    along = sorted((point - first.p1).sprod(direction) / length for point in (second.p1, second.p2))
    low = max(0.0, along[0])
    high = min(float(length), along[1])
    if high <= low:
        return 0.0, pair.bbox().center()

    # Centre the place between the two edges at the middle of the run
    middle = (low + high) / 2 / length
    near = db.DPoint(first.p1.x + direction.x * middle, first.p1.y + direction.y * middle)
    other = db.DEdge(db.DPoint(second.p1.x, second.p1.y), db.DPoint(second.p2.x, second.p2.y))
    far = foot(other, near)
    return high - low, db.DPoint((near.x + far.x) / 2, (near.y + far.y) / 2)


def foot(edge, point):
    """The foot of the perpendicular from a point onto an edge's line."""
    direction = edge.p2 - edge.p1
    square = direction.x * direction.x + direction.y * direction.y
    share = ((point.x - edge.p1.x) * direction.x + (point.y - edge.p1.y) * direction.y) / square
    return db.DPoint(edge.p1.x + direction.x * share, edge.p1.y + direction.y * share)


def check_rule(metal, region, wide_source, rule, reach, dbu, outside=""):
    """Lines of one rule, its count of spaces under the figure and its least space as
    (margin, rule, space, place) or None."""
    name, width, run, space = rule
    half = int(round(width / 2 / dbu))
    least_run = int(round(run / dbu)) + 1
    reach_dbu = int(round(reach / dbu))
    space_dbu = int(round(space / dbu))

    # Open the layer by half the width
    wide = wide_source.sized(-half).sized(half)
    if wide.is_empty():
        return [f"ok {name} on {metal}: no part wider than {figure(width)} um{outside}"], 0, None
    parts = many(wide.count(), "part")

    # Find the neighbours facing the wide parts over a run
    # The deck's metric, euclidian, and its projection limit; no shielding,
    # so that a shape between two others hides neither
    pairs = region.separation_check(wide, reach_dbu, False, db.Metrics.Euclidian, None, least_run, None, False)

    # Measure each pair once, though two wide lines find each other twice
    measured = {}
    for pair in pairs.each():
        length, centre = facing(pair)
        key = (pair.distance(), round(centre.x), round(centre.y), round(length))
        measured[key] = (pair.distance(), centre, length)
    if not measured:
        return [f"ok {name} on {metal}: {parts} wider than {figure(width)} um{outside}, no neighbour with a run over "
                f"{figure(run)} um within {figure(reach)} um"], 0, None

    # Sort by space, then place
    found = sorted(measured.values(), key=lambda item: (item[0], item[1].x, item[1].y))
    distance, centre, length = found[0]
    head = (f"{parts} wider than {figure(width)} um{outside}, {many(len(found), 'neighbour')} with a run over "
            f"{figure(run)} um within {figure(reach)} um; least space {um(distance, dbu)} um at "
            f"{spot(centre, dbu)}, run {um(length, dbu)} um; figure {figure(space)} um")
    least = ((distance - space_dbu) * dbu, name, distance, centre)

    # Report every space under the figure
    under = [item for item in found if item[0] < space_dbu]
    if not under:
        return [f"ok {name} on {metal}: {head}"], 0, least
    lines = [f"FAIL {name} on {metal}: {head}; {many(len(under), 'space')} under the figure"]
    for distance, centre, length in under:
        lines.append(f"FAIL {name} on {metal} at {spot(centre, dbu)}: space {um(distance, dbu)} um, run "
                     f"{um(length, dbu)} um, under {figure(space)} um by {um(space_dbu - distance, dbu)} um")
    return lines, len(under), least


def print_figures():
    """The layers and figures of every rule, to hold against the kit's."""
    for metal, rules in RULES.items():
        layer, datatype = LAYERS[metal]
        if not rules:
            print(f"figure none {metal} {layer}/{datatype}")
        for name, width, run, space in rules:
            print(f"figure {name} {metal} {layer}/{datatype}: wider than {figure(width)} um, run over "
                  f"{figure(run)} um, space {figure(space)} um")
    print(f"figure inductor {INDUCTOR[0]}/{INDUCTOR[1]}")


def main(path):
    layout, top = read_layout(path)
    dbu = layout.dbu
    print(f"wide metal of {path}: cell {top.name}, database unit {dbu:g} um")

    # Read every metal layer
    regions = {}
    for metal, spec in LAYERS.items():
        region = layer_region(layout, top, spec)
        if region is None and metal in REQUIRED:
            raise WideMetalError(f"layer {metal} ({spec[0]}/{spec[1]}) is missing")
        regions[metal] = region
    inductor = layer_region(layout, top, INDUCTOR)

    # Check each layer's rules
    violations = 0
    margins = []
    notes = []
    for metal, rules in RULES.items():
        region = regions[metal]
        spec = LAYERS[metal]
        if region is None:
            if rules:
                notes.append(f"note {metal} ({spec[0]}/{spec[1]}): not drawn in this layout, so "
                             f"{', '.join(rule[0] for rule in rules)} measures nothing")
            else:
                notes.append(f"note {metal} ({spec[0]}/{spec[1]}): not drawn in this layout; "
                             f"the kit has no wide-line space rule for it")
            continue
        if not rules:
            notes.append(f"note {metal} ({spec[0]}/{spec[1]}): {many(region.count(), 'polygon')}; "
                         f"the kit has no wide-line space rule for it")
            continue
        reach = REACH_FACTOR * max(rule[3] for rule in rules)
        source = region
        outside = ""
        if metal == "TopMetal2" and inductor is not None:
            source = region - inductor
            outside = f" outside the inductor marker {INDUCTOR[0]}/{INDUCTOR[1]}"
        least = None
        for rule in rules:
            lines, count, found = check_rule(metal, region, source, rule, reach, dbu, outside)
            for line in lines:
                print(line)
            violations += count
            if found is not None and (least is None or found[0] < least[0]):
                least = found
        if least is None:
            margins.append(f"margin {metal}: none, no wide part has a neighbour with a run within {figure(reach)} um")
        else:
            margin, name, distance, centre = least
            space = next(rule[3] for rule in rules if rule[0] == name)
            margins.append(f"margin {metal}: {margin:.3f} um by {name} at {spot(centre, dbu)}, space "
                           f"{um(distance, dbu)} um against {figure(space)} um")

    # Print the least margin per layer and the notes
    for line in margins + notes:
        print(line)
    if violations:
        print(f"wide metal: {many(violations, 'space')} under the figure")
        return 1
    print(f"wide metal: every space beside a wide line holds on {len(margins)} layers")
    return 0


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Space beside wide metal lines, by the kit's M1.e to TM2.bR")
    parser.add_argument("gds", nargs="?")
    parser.add_argument("--figures", action="store_true", help="print the layers and figures and stop")
    options = parser.parse_args()
    if options.figures:
        print_figures()
        sys.exit(0)
    if options.gds is None:
        parser.error("the GDS is missing")
    try:
        status = main(options.gds)
    except WideMetalError as error:
        print(f"FAIL wide metal: {error}")
        sys.exit(1)
    sys.exit(status)
