# Layout proof

import sys

import klayout.db as db

# Matched groups, each drawn in a lower row and its mirror image above
GROUPS = {
    "output": ["M1", "M2"],
    "quad": ["M5", "M6", "M7", "M8"],
    "input": ["M3", "M4"],
    "tail": ["M9", "M0", "M10"],
    "mirror": ["M11", "M12"],
}
ROWS = ("lower", "upper")

# Largest distance between the gate centroids of one group, in um
CENTROID_TOLERANCE = 0.01

# Layers that the rows draw, compared shape by shape; the Metal4 and Metal5
# routing above them is not
MIRRORED = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "pSD": (14, 0),
    "Metal1": (8, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
}
NAME_PROPERTY = 61

# Pins that stand at mirror positions about the axis, and the text layer of
# their Metal5 labels, which lie at the cell's side edges
PIN_PAIRS = [("INP", "INN"), ("OUTP", "OUTN")]
PIN_TEXT = (67, 25)
PIN_EDGE_REACH = 0.5

# Routing columns stand inside the tie frame, one tie bar in from its Activ
ROUTING = (50, 0)
TIE_WIDTH = 0.36


class ProofError(Exception):
    pass


def um(value, dbu):
    return f"{value * dbu:.3f}"


def place(box, dbu):
    centre = box.center()
    return f"({um(centre.x, dbu)}, {um(centre.y, dbu)})"


def read_layout(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise ProofError(f"cannot read {path}: {error}".strip())
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ProofError(f"{path} has {len(tops)} top cells, not one")
    return layout, tops[0]


def layer_region(layout, top, name, layers):
    layer, datatype = layers[name]
    index = layout.find_layer(layer, datatype)
    if index is None:
        raise ProofError(f"layer {name} ({layer}/{datatype}) is missing")
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


def instances(layout, top):
    """Every named instance of the top cell, with its gates and its box."""
    activ = layout.find_layer(*MIRRORED["Activ"])
    poly = layout.find_layer(*MIRRORED["GatPoly"])
    if activ is None or poly is None:
        raise ProofError("layer Activ or GatPoly is missing")
    found = {}
    for instance in top.each_inst():
        name = instance.property(NAME_PROPERTY)
        if name is None:
            raise ProofError(f"an instance of {instance.cell.name} at {instance.trans} has no name")
        if name in found:
            raise ProofError(f"instance {name} is placed twice")
        cell = instance.cell
        gates = db.Region(cell.begin_shapes_rec(activ)) & db.Region(cell.begin_shapes_rec(poly))
        gates.transform(instance.cplx_trans)
        found[name] = {"gates": gates, "box": instance.bbox()}
    return found


def centroid(gates):
    area = 0
    x = 0.0
    y = 0.0
    for polygon in gates.each():
        piece = polygon.area()
        centre = polygon.bbox().center()
        area += piece
        x += piece * centre.x
        y += piece * centre.y
    if area == 0:
        return None
    return (x / area, y / area)


def device_instances(found):
    """The two instances of every matched device, by row."""
    halves = {}
    for group, devices in GROUPS.items():
        for device in devices:
            for row in ROWS:
                name = f"{device}_{row}"
                if name not in found:
                    raise ProofError(f"group {group}: {device} has no instance {name}")
                if found[name]["gates"].is_empty():
                    raise ProofError(f"group {group}: {name} has no gate")
                halves[(device, row)] = found[name]
    return halves


def prove_centroids(halves, dbu):
    failures = []
    for group, devices in GROUPS.items():
        centres = {}
        for device in devices:
            gates = halves[(device, "lower")]["gates"] + halves[(device, "upper")]["gates"]
            centres[device] = centroid(gates)
        worst = (-1.0, devices[0], devices[1])
        for index, first in enumerate(devices):
            for second in devices[index + 1:]:
                ax, ay = centres[first]
                bx, by = centres[second]
                distance = ((ax - bx) ** 2 + (ay - by) ** 2) ** 0.5 * dbu
                if distance > worst[0]:
                    worst = (distance, first, second)
        distance, first, second = worst
        verdict = "ok" if distance <= CENTROID_TOLERANCE + 1e-9 else "FAIL"
        cx, cy = centres[first]
        line = (f"{verdict} centroids {group}: {distance:.4f} um at most, between {first} and {second}, "
                f"near ({cx * dbu:.3f}, {cy * dbu:.3f}); tolerance {CENTROID_TOLERANCE} um")
        print(line)
        if verdict != "ok":
            failures.append(line)
    return failures


def same_row(first, second):
    """Two instances stand in one row when their gates share heights."""
    a = first["gates"].bbox()
    b = second["gates"].bbox()
    return a.bottom < b.top and b.bottom < a.top


def finger(gates):
    sizes = {(polygon.bbox().width(), polygon.bbox().height()) for polygon in gates.each()}
    if len(sizes) != 1:
        return None
    return sizes.pop()


def row_ends(group, row, found, halves, dbu):
    """The instances of a group's row with the dummy beside each end."""
    members = [halves[(device, row)] for device in GROUPS[group]]
    left = min(members, key=lambda item: item["gates"].bbox().left)
    right = max(members, key=lambda item: item["gates"].bbox().right)
    ends = []
    for side, end in (("left", left), ("right", right)):
        edge = end["gates"].bbox()
        candidates = []
        for name, item in found.items():
            if item is end or item["gates"].is_empty() or not same_row(item, end):
                continue
            gates = item["gates"].bbox()
            if side == "left" and gates.right < edge.left:
                candidates.append((edge.left - gates.right, name, item))
            if side == "right" and gates.left > edge.right:
                candidates.append((gates.left - edge.right, name, item))
        end_name = next(name for name, item in found.items() if item is end)
        if not candidates:
            raise ProofError(f"group {group} {row}: no dummy {side} of {end_name} at {place(end['box'], dbu)}")
        gap, name, item = min(candidates, key=lambda candidate: candidate[0])
        if not name.startswith("dummy"):
            raise ProofError(f"group {group} {row}: {name}, not a dummy, stands {side} of {end_name} "
                             f"at {place(end['box'], dbu)}")
        count = item["gates"].count()
        want = finger(end["gates"])
        have = finger(item["gates"])
        if count != 1 or have != want:
            raise ProofError(f"group {group} {row}: dummy {name} {side} of {end_name} has {count} fingers "
                             f"of {have}, not one of {want} (L, W in dbu)")
        ends.append((name, item))
    return ends


def prove_dummies(found, halves, dbu):
    failures = []
    rows = {}
    for group in GROUPS:
        for row in ROWS:
            try:
                ends = row_ends(group, row, found, halves, dbu)
            except ProofError as error:
                line = f"FAIL dummies {error}"
                print(line)
                failures.append(line)
                continue
            members = [halves[(device, row)] for device in GROUPS[group]] + [item for _, item in ends]
            box = db.Box()
            for item in members:
                box += item["box"]
            rows[(group, row)] = box
            print(f"ok dummies {group} {row}: {ends[0][0]} and {ends[1][0]} at the ends")
    return failures, rows


def prove_mirror(layout, top, rows, axis, dbu):
    failures = []
    regions = {name: layer_region(layout, top, name, MIRRORED) for name in MIRRORED}
    for group in GROUPS:
        if (group, "lower") not in rows or (group, "upper") not in rows:
            line = f"FAIL mirror {group}: a row has no dummies at its ends, so it has no box"
            print(line)
            failures.append(line)
            continue
        lower = rows[(group, "lower")]
        upper = rows[(group, "upper")]
        if lower.left + upper.right != 2 * axis or lower.right + upper.left != 2 * axis \
                or lower.height() != upper.height():
            line = (f"FAIL mirror {group}: the upper row's box {upper} is not the mirror image of the lower "
                    f"row's {lower} about x = {um(axis, dbu)}")
            print(line)
            failures.append(line)
            continue
        shift = upper.bottom - lower.bottom
        mirror = db.Trans(db.Vector(2 * axis, shift)) * db.Trans(db.Trans.M90)
        missed = []
        for name, region in regions.items():
            below = region & db.Region(lower)
            above = region & db.Region(upper)
            difference = below.transformed(mirror) ^ above
            if not difference.is_empty():
                box = difference.bbox()
                missed.append(f"{name} differs by {difference.area() * dbu * dbu:.4f} um2 "
                              f"near {place(box, dbu)}")
        if missed:
            line = f"FAIL mirror {group}: " + "; ".join(missed)
            print(line)
            failures.append(line)
        else:
            print(f"ok mirror {group}: {len(regions)} layers, upper row the mirror image of the lower "
                  f"about x = {um(axis, dbu)}")
    return failures


def pin_places(layout, top):
    index = layout.find_layer(*PIN_TEXT)
    if index is None:
        raise ProofError(f"the pin text layer {PIN_TEXT[0]}/{PIN_TEXT[1]} is missing")
    places = {}
    for shape in top.shapes(index).each():
        if shape.is_text():
            places.setdefault(shape.text_string, []).append(shape.text_pos)
    return places


def prove_pins(layout, top, axis, dbu):
    failures = []
    places = pin_places(layout, top)
    cell = top.bbox()
    reach = int(round(PIN_EDGE_REACH / dbu))
    for name, spots in sorted(places.items()):
        for spot in spots:
            edge = min(spot.x - cell.left, cell.right - spot.x)
            if edge > reach:
                line = (f"FAIL pins {name} at ({um(spot.x, dbu)}, {um(spot.y, dbu)}) stands {um(edge, dbu)} um "
                        f"from the nearer side edge of the cell, over {PIN_EDGE_REACH} um")
                print(line)
                failures.append(line)
    for first, second in PIN_PAIRS:
        missing = [name for name in (first, second) if len(places.get(name, [])) != 1]
        if missing:
            line = f"FAIL pins {first} {second}: {', '.join(missing)} not labelled exactly once on Metal5"
        else:
            a = places[first][0]
            b = places[second][0]
            if a.x + b.x == 2 * axis and a.y == b.y:
                line = (f"ok pins {first} at ({um(a.x, dbu)}, {um(a.y, dbu)}) and {second} at "
                        f"({um(b.x, dbu)}, {um(b.y, dbu)}), mirrored about x = {um(axis, dbu)}")
            else:
                line = (f"FAIL pins {first} at ({um(a.x, dbu)}, {um(a.y, dbu)}) and {second} at "
                        f"({um(b.x, dbu)}, {um(b.y, dbu)}) are not mirrored about x = {um(axis, dbu)}")
        print(line)
        if line.startswith("FAIL"):
            failures.append(line)
    return failures


def prove_routing(layout, top, frame, dbu):
    index = layout.find_layer(*ROUTING)
    if index is None:
        raise ProofError(f"the routing layer {ROUTING[0]}/{ROUTING[1]} is missing")
    columns = db.Region(top.begin_shapes_rec(index))
    inside = frame.enlarged(-int(round(TIE_WIDTH / dbu)), -int(round(TIE_WIDTH / dbu)))
    outside = columns - db.Region(inside)
    if outside.is_empty():
        print(f"ok routing Metal4 within {inside} dbu, one tie bar inside the tie frame")
        return []
    line = (f"FAIL routing Metal4 reaches over the tie frame, {outside.area() * dbu * dbu:.4f} um2 "
            f"near {place(outside.bbox(), dbu)}")
    print(line)
    return [line]


def main(path):
    layout, top = read_layout(path)
    dbu = layout.dbu
    activ = layer_region(layout, top, "Activ", MIRRORED)
    if activ.is_empty():
        raise ProofError("layer Activ is empty")
    frame = activ.bbox()
    axis2 = frame.left + frame.right
    if axis2 % 2:
        raise ProofError(f"the Activ frame {frame} has its axis off the database grid")
    axis = axis2 // 2
    print(f"proof of {path}: cell {top.name}, Activ frame {um(frame.width(), dbu)} um by "
          f"{um(frame.height(), dbu)} um, axis x = {um(axis, dbu)} um")

    found = instances(layout, top)
    halves = device_instances(found)
    failures = prove_centroids(halves, dbu)
    dummy_failures, rows = prove_dummies(found, halves, dbu)
    failures += dummy_failures
    failures += prove_mirror(layout, top, rows, axis, dbu)
    failures += prove_pins(layout, top, axis, dbu)
    failures += prove_routing(layout, top, frame, dbu)
    if failures:
        print(f"layout proof: {len(failures)} proofs failed")
        return 1
    print("layout proof: every proof holds")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: layout_proof.py CELL.gds")
    try:
        status = main(sys.argv[1])
    except ProofError as error:
        print(f"FAIL layout proof: {error}")
        sys.exit(1)
    sys.exit(status)
