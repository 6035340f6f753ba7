# Layout proof

import argparse
import math
import os
import sys
from fractions import Fraction

import klayout.db as db

from gds import GdsError as ProofError
from gds import TEXT_DATATYPE, boxes, corners, kit_layers, many, point, read_layout, um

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
MIRRORED = kit_layers("Activ", "GatPoly", "Cont", "pSD", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "NWell",
                      "ThickGateOx")
NAME_PROPERTY = 61

# Conductors and cuts of the net extraction, bottom up
CONDUCTORS = kit_layers("GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4",
                        "Metal5")
VIAS = [("Metal1", "Via1", "Metal2"), ("Metal2", "Via2", "Metal3"), ("Metal3", "Via3", "Metal4"),
        ("Metal4", "Via4", "Metal5")]
LAYERS = dict(MIRRORED, **CONDUCTORS)

# Pin labels, read from the top cell alone, because the device cells carry
# labels of their own terminals (G, D, S)
TEXTS = {name: (layer, TEXT_DATATYPE)
         for name, (layer, _) in kit_layers("Metal1", "Metal2", "Metal3", "Metal4", "Metal5").items()}
SUPPLIES = ("VDD", "VSS")

# Pins that stand at mirror positions about the axis, at the cell's side edges
PIN_PAIRS = [("INP", "INN"), ("OUTP", "OUTN")]
PIN_EDGE_REACH = 0.5

# Shield of VC: the reach of VSS Metal2 and of the Metal3 cover, the growth
# of the gate-contact boxes and of the pin box, and the devices whose gates VC drives
SHIELD_REACH = 0.3
CONCAVE_ALLOWANCE = 0.3
GATE_CONTACT_MARGIN = 0.4
PIN_BOX_MARGIN = 0.3
VC_DEVICES = ("M6", "M7")
STRETCHES_SHOWN = 10

# Routing columns stand inside the tie frame, one tie bar in from its Activ
ROUTING = (50, 0)
TIE_WIDTH = 0.36

# Proofs by name, and the cell netlist that gives the ports and the fingers of M6 and M7
PROOFS = ("ring", "nring", "shield", "centroids", "dummies", "mirror", "pins", "routing")
NETLIST = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "netlist", "transconductor.spice")


class Miss(Exception):
    """A fault that fails one proof, which cannot go on."""


def place(box, dbu):
    centre = box.center()
    return f"({um(centre.x, dbu)}, {um(centre.y, dbu)})"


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


def prove_dummies(found, halves, dbu, report=True):
    failures = []
    rows = {}
    for group in GROUPS:
        for row in ROWS:
            try:
                ends = row_ends(group, row, found, halves, dbu)
            except ProofError as error:
                line = f"FAIL dummies {error}"
                if report:
                    print(line)
                failures.append(line)
                continue
            members = [halves[(device, row)] for device in GROUPS[group]] + [item for _, item in ends]
            box = db.Box()
            for item in members:
                box += item["box"]
            rows[(group, row)] = box
            if report:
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


def pin_labels(layout, top):
    """Every label of the top cell on a metal text layer, by name."""
    labels = {}
    for metal, (layer, datatype) in TEXTS.items():
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                labels.setdefault(shape.text_string, []).append((metal, shape.text_pos))
    return labels


def prove_pins(layout, top, axis, ports, dbu):
    failures = []
    labels = pin_labels(layout, top)
    cell = top.bbox()
    reach = int(round(PIN_EDGE_REACH / dbu))

    # Require every port labelled
    for name in ports:
        if name not in labels:
            line = f"FAIL pins {name}: a port of the cell with no label on any metal text layer"
            print(line)
            failures.append(line)

    # Check the signal pins at the side edges
    for name in ports:
        if name in SUPPLIES:
            continue
        for metal, spot in labels.get(name, []):
            edge = min(spot.x - cell.left, cell.right - spot.x)
            if edge > reach:
                line = (f"FAIL pins {name} at ({um(spot.x, dbu)}, {um(spot.y, dbu)}) stands {um(edge, dbu)} um "
                        f"from the nearer side edge of the cell, over {PIN_EDGE_REACH} um")
                print(line)
                failures.append(line)

    # Check the mirrored pairs
    for first, second in PIN_PAIRS:
        missing = [name for name in (first, second) if len(labels.get(name, [])) != 1]
        if missing:
            line = f"FAIL pins {first} {second}: {', '.join(missing)} not labelled exactly once"
        else:
            a = labels[first][0][1]
            b = labels[second][0][1]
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


def read_netlist(path, cell):
    """The ports of the cell's subcircuit and its device lines, by device name."""
    try:
        with open(path) as stream:
            text = stream.read()
    except OSError as error:
        raise ProofError(f"cannot read the netlist {path}: {error.strerror}")

    # Join continuation lines
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    # Take the subcircuit named after the cell, or the only one
    circuits = {}
    current = None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) >= 2:
            current = words[1]
            ports = [word for word in words[2:] if "=" not in word]
            circuits[current] = {"ports": ports, "devices": {}}
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword[0] in "xm":
            circuits[current]["devices"][words[0][1:]] = line
    chosen = [name for name in circuits if name.lower() == cell.lower()]
    if not chosen and len(circuits) == 1:
        chosen = list(circuits)
    if not chosen:
        raise ProofError(f"the netlist {path} holds no subcircuit {cell} among {len(circuits)}")
    return path, circuits[chosen[0]]


def fingers(netlist, device):
    """ng times m of one device line; a line without a readable ng is a miss."""
    path, circuit = netlist
    line = circuit["devices"].get(device)
    if line is None:
        raise Miss(f"the netlist {os.path.basename(path)} has no device {device}")
    parameters = dict(word.split("=", 1) for word in line.split() if "=" in word)
    try:
        count = int(parameters["ng"])
        multiplier = int(parameters.get("m", "1"))
    except (KeyError, ValueError):
        raise Miss(f"cannot read ng and m of {device} in {os.path.basename(path)}: {line.strip()}")
    if count < 1 or multiplier < 1:
        raise Miss(f"{device} has ng={count} m={multiplier} in {os.path.basename(path)}")
    return count * multiplier


class Nets:
    """Nets of the flattened top cell, from diffusion up to Metal5, with the pin labels."""

    def __init__(self, layout, top, regions):
        # Hand the extraction pieces without holes, because a merged ring with
        # holes joined the nets inside it to the ring's own in KLayout 0.30.12
        self.regions = {name: region.decompose_trapezoids_to_region() for name, region in regions.items()}
        self.regions["diffusion"] = (regions["Activ"] - regions["GatPoly"]).decompose_trapezoids_to_region()
        self.extraction = db.LayoutToNetlist(top.name, layout.dbu)
        extraction = self.extraction
        for name in ["diffusion"] + list(CONDUCTORS):
            extraction.register(self.regions[name], name)
            extraction.connect(self.regions[name])

        # Connect contacts and vias
        extraction.connect(self.regions["diffusion"], self.regions["Cont"])
        extraction.connect(self.regions["GatPoly"], self.regions["Cont"])
        extraction.connect(self.regions["Cont"], self.regions["Metal1"])
        for lower, via, upper in VIAS:
            extraction.connect(self.regions[lower], self.regions[via])
            extraction.connect(self.regions[via], self.regions[upper])

        # Attach the labels of the top cell to their metals
        self.texts = {}
        for metal, (layer, datatype) in TEXTS.items():
            index = layout.find_layer(layer, datatype)
            if index is None:
                texts = db.Texts()
            else:
                shapes = top.begin_shapes_rec(index)
                shapes.max_depth = 0
                texts = db.Texts(shapes)
            self.texts[metal] = texts
            extraction.register(texts, f"{metal}.text")
            extraction.connect(self.regions[metal], texts)
        extraction.extract_netlist()
        self.circuit = extraction.netlist().top_circuit()

        # Read the labels of every net
        self.labels = {}
        for net in self.circuit.each_net():
            names = set()
            for texts in self.texts.values():
                found = db.Shapes()
                extraction.shapes_of_net(net, texts, True, found)
                names.update(shape.text_string for shape in found.each() if shape.is_text())
            self.labels[net.cluster_id] = names

    def labelled(self, name):
        return [net for net in self.circuit.each_net() if name in self.labels[net.cluster_id]]

    def shapes(self, nets, layer):
        region = db.Region()
        for net in nets:
            region += self.extraction.shapes_of_net(net, self.regions[layer], True)
        region.merge()
        return region

    def touching(self, region, layer):
        """The nets whose shapes on one layer overlap a region."""
        return [net for net in self.circuit.each_net()
                if not self.extraction.shapes_of_net(net, self.regions[layer], True).interacting(region).is_empty()]

    def supply(self, name, labels, dbu):
        """The one net that carries a label, which must lie on its metal."""
        spots = labels.get(name)
        if not spots:
            raise Miss(f"no label {name} on any metal text layer")
        nets = self.labelled(name)
        if not nets:
            metal, spot = spots[0]
            raise Miss(f"the label {name} at {point(spot, dbu)} lies on no {metal} shape")
        if len(nets) > 1:
            raise Miss(f"the label {name} stands on {len(nets)} nets that are not joined")
        return nets[0]


def tie_report(nets, net_list, want):
    """Why a set of nets is not the net of one label, or None."""
    for net in net_list:
        names = nets.labels[net.cluster_id]
        if want not in names:
            carried = ", ".join(sorted(names)) or "none"
            return f"its net carries no label {want} (labels: {carried})"
        others = sorted(names - {want})
        if others:
            return f"its net carries {want} and {', '.join(others)}, a short"
    return None


def prove_ring(regions, nets, dbu):
    """The p+ ring: one loop tied to VSS with every gate in its holes."""
    ring = (regions["Activ"] & regions["pSD"]) - regions["NWell"]
    ring.merge()
    gates = regions["GatPoly"] & regions["Activ"]
    if ring.is_empty():
        raise Miss("no p+ tie (Activ AND pSD NOT NWell)")
    if gates.is_empty():
        raise Miss("no gate to enclose")
    problems = []

    # Count loops and holes
    count = ring.count()
    holes = ring.holes()
    holes.merge()
    if count != 1:
        problems.append(f"{many(count, 'polygon')}, not one: {boxes(ring, dbu)}")
    if holes.is_empty():
        closed = ring.sized(int(round(0.5 / dbu))).sized(-int(round(0.5 / dbu))) - ring
        problems.append(f"open, no hole; closing it by 0.5 um fills {boxes(closed, dbu)}")

    # Find gates outside the holes
    outside = gates - holes
    if not outside.is_empty():
        pieces = gates.interacting(outside)
        problems.append(f"{many(pieces.count(), 'gate')} of {gates.count()} outside its holes: {boxes(pieces, dbu)}")

    # Check the tie to VSS
    tied = nets.touching(ring, "diffusion")
    reason = tie_report(nets, tied, "VSS") if tied else "its diffusion is on no net"
    box = ring.bbox()
    if reason:
        problems.append(f"{reason}, ring box {corners(box, dbu)}")
    if problems:
        raise Miss("; ".join(problems))
    return (f"one loop, box {corners(box, dbu)} um, {many(holes.count(), 'hole')}, "
            f"{many(gates.count(), 'gate')} inside, tied to VSS")


def prove_nring(regions, nets, dbu):
    """The n+ ring: every PMOS gate in its holes, tied to VDD."""
    ring = (regions["Activ"] & regions["NWell"]) - regions["pSD"]
    ring.merge()
    gates = regions["GatPoly"] & regions["Activ"] & regions["NWell"]
    if ring.is_empty():
        raise Miss("no n+ tie (Activ AND NWell NOT pSD)")
    if gates.is_empty():
        raise Miss("no PMOS gate to enclose")
    problems = []

    # Find PMOS gates outside the holes
    holes = ring.holes()
    holes.merge()
    outside = gates - holes
    if not outside.is_empty():
        pieces = gates.interacting(outside)
        problems.append(f"{many(pieces.count(), 'PMOS gate')} of {gates.count()} outside its holes: "
                        f"{boxes(pieces, dbu)}")

    # Check the tie to VDD
    tied = nets.touching(ring, "diffusion")
    reason = tie_report(nets, tied, "VDD") if tied else "its diffusion is on no net"
    if reason:
        problems.append(f"{reason}, ring box {corners(ring.bbox(), dbu)}")
    if problems:
        raise Miss("; ".join(problems))
    return (f"{many(ring.count(), 'polygon')}, box {corners(ring.bbox(), dbu)} um, {many(holes.count(), 'hole')}, "
            f"{many(gates.count(), 'PMOS gate')} inside, tied to VDD")


def gate_contact_boxes(regions, nets, vc_net, dbu):
    """One box per connected GatPoly piece of VC, its poly contacts grown by the margin,
    and the pieces without a poly contact."""
    margin = int(round(GATE_CONTACT_MARGIN / dbu))
    poly = nets.shapes([vc_net], "GatPoly")
    found = []
    bare = []
    for piece in poly.each():
        contacts = regions["Cont"].interacting(db.Region(piece)).outside(regions["Activ"])
        if contacts.is_empty():
            bare.append(piece.bbox())
        else:
            found.append(contacts.bbox().enlarged(margin, margin))
    return found, bare


def interval_minus(intervals, cuts):
    """Parts of disjoint intervals that no cut overlaps."""
    result = intervals
    for low, high in cuts:
        kept = []
        for start, stop in result:
            if high <= start or low >= stop:
                kept.append((start, stop))
                continue
            if start < low:
                kept.append((start, low))
            if high < stop:
                kept.append((high, stop))
        result = kept
    return result


def clip(start, direction, box):
    """The parameter interval of a segment inside a closed box, or None."""
    low = Fraction(0)
    high = Fraction(1)
    for step, room in ((-direction.x, start.x - box.left), (direction.x, box.right - start.x),
                       (-direction.y, start.y - box.bottom), (direction.y, box.top - start.y)):
        if step == 0:
            if room < 0:
                return None
            continue
        bound = Fraction(room, step)
        if step < 0:
            low = max(low, bound)
        else:
            high = min(high, bound)
    if high <= low:
        return None
    return (low, high)


def contours(polygon):
    """Point lists of the hull and the holes, each with the metal on its right."""
    def signed_area(points):
        return sum(a.x * b.y - b.x * a.y for a, b in zip(points, points[1:] + points[:1]))

    hull = list(polygon.each_point_hull())
    if signed_area(hull) > 0:
        hull.reverse()
    result = [hull]
    for hole in range(polygon.holes()):
        points = list(polygon.each_point_hole(hole))
        if signed_area(points) < 0:
            points.reverse()
        result.append(points)
    return result


def heading(vector):
    names = {(1, 0): ("east", "north"), (-1, 0): ("west", "south"), (0, 1): ("north", "west"),
             (0, -1): ("south", "east")}
    key = ((vector.x > 0) - (vector.x < 0), (vector.y > 0) - (vector.y < 0))
    if key in names:
        return names[key]
    return (f"along ({vector.x}, {vector.y})", "its left")


def edge_stretches(start, end, concave_start, concave_end, shield, exempt, dbu):
    """The stretches of one VC edge that face no VSS Metal2 within the reach."""
    direction = end - start
    square = direction.x * direction.x + direction.y * direction.y
    root = math.isqrt(square)
    length = Fraction(root) if root * root == square else Fraction(math.sqrt(square))
    reach = int(round(SHIELD_REACH / dbu)) + 1
    allowance = Fraction(int(round(CONCAVE_ALLOWANCE / dbu))) / length

    # Take the parts of the edge that must be faced
    needed = [(Fraction(0), Fraction(1))]
    cuts = [part for part in (clip(start, direction, box) for box in exempt) if part]
    if concave_start:
        cuts.append((Fraction(0), min(Fraction(1), allowance)))
    if concave_end:
        cuts.append((max(Fraction(0), 1 - allowance), Fraction(1)))
    needed = interval_minus(needed, cuts)
    if not needed:
        return []

    # Sweep the band outward and project the VSS pieces in it onto the edge
    far = db.Edge(start, end).shifted(reach)
    band = db.Region(db.Polygon([start, end, far.p2, far.p1]))
    covered = []
    for piece in (shield & band).each():
        values = [Fraction((spot - start).sprod(direction), square) for spot in piece.each_point_hull()]
        low = max(Fraction(0), min(values))
        high = min(Fraction(1), max(values))
        if high > low:
            covered.append((low, high))
    missing = interval_minus(needed, covered)
    return [(low, high, length) for low, high in missing if high > low]


def prove_shield(regions, nets, labels, netlist, dbu):
    """VC Metal2 faced by VSS Metal2 within the reach and covered by VSS Metal3."""
    vc_spots = labels.get("VC")
    if not vc_spots:
        raise Miss("no label VC on any metal text layer")
    vc_nets = nets.labelled("VC")
    if not vc_nets:
        metal, spot = vc_spots[0]
        raise Miss(f"the label VC at {point(spot, dbu)} lies on no {metal} shape")
    if len(vc_nets) > 1:
        raise Miss(f"the label VC stands on {len(vc_nets)} nets that are not joined")
    vc_net = vc_nets[0]
    vss_net = nets.supply("VSS", labels, dbu)
    if vc_net.cluster_id == vss_net.cluster_id:
        raise Miss(f"VC, labelled at {point(vc_spots[0][1], dbu)}, and VSS are one net")
    vc = nets.shapes([vc_net], "Metal2")
    if vc.is_empty():
        raise Miss("the VC net has no Metal2")
    shield = nets.shapes([vss_net], "Metal2")
    cover = nets.shapes([vss_net], "Metal3")
    lines = []

    # Count the gate-contact boxes against the netlist
    gate_boxes, bare = gate_contact_boxes(regions, nets, vc_net, dbu)
    pin_margin = int(round(PIN_BOX_MARGIN / dbu))
    pin_boxes = [db.Box(spot, spot).enlarged(pin_margin, pin_margin) for _, spot in vc_spots]
    exempt = gate_boxes + pin_boxes
    places = ", ".join(place(box, dbu) for box in gate_boxes) or "nowhere"
    drawn = f"{many(len(gate_boxes), 'gate-contact box', 'gate-contact boxes')} on the poly of VC at {places}"
    try:
        counts = [fingers(netlist, device) for device in VC_DEVICES]
    except Miss as error:
        lines.append(f"FAIL shield gates: {drawn}, but {error}")
        counts = None
    if counts is not None:
        netlist_text = (f"ng of {' + '.join(VC_DEVICES)} = {' + '.join(str(count) for count in counts)} = "
                        f"{sum(counts)} in {os.path.basename(netlist[0])}")
        if bare:
            lines.append(f"FAIL shield gates: {drawn}, and {many(len(bare), 'piece')} of VC poly without a "
                         f"contact outside Activ at {', '.join(place(box, dbu) for box in bare)}; {netlist_text}")
        elif len(gate_boxes) == sum(counts):
            lines.append(f"ok shield gates: {drawn}, {netlist_text}; VC pin box at "
                         f"{', '.join(place(box, dbu) for box in pin_boxes)}")
        else:
            lines.append(f"FAIL shield gates: {drawn}, but {netlist_text}")

    # Walk every edge of VC Metal2
    edges = 0
    concave = 0
    stretches = []
    for polygon in vc.each():
        for points in contours(polygon):
            count = len(points)
            turns = []
            for index in range(count):
                before = points[index] - points[index - 1]
                after = points[(index + 1) % count] - points[index]
                turns.append(before.vprod(after) > 0)
            concave += sum(turns)
            for index in range(count):
                start = points[index]
                end = points[(index + 1) % count]
                edges += 1
                for low, high, length in edge_stretches(start, end, turns[index], turns[(index + 1) % count],
                                                        shield, exempt, dbu):
                    stretches.append((start, end, low, high, length))
    area = vc.area() * dbu * dbu
    total = sum(float((high - low) * length) for _, _, low, high, length in stretches) * dbu
    head = (f"VC Metal2 {area:.4f} um2, {many(edges, 'edge')} checked against VSS Metal2 within {SHIELD_REACH} um "
            f"outside {many(len(exempt), 'exempt box', 'exempt boxes')}, {many(concave, 'concave corner')} allowed "
            f"{CONCAVE_ALLOWANCE} um; uncovered {total:.3f} um")
    if not stretches:
        lines.append(f"ok shield edges: {head}")
    else:
        shown = []
        for start, end, low, high, length in stretches[:STRETCHES_SHOWN]:
            direction = end - start
            first = db.DPoint(start.x + float(low) * direction.x, start.y + float(low) * direction.y)
            last = db.DPoint(start.x + float(high) * direction.x, start.y + float(high) * direction.y)
            running, facing = heading(direction)
            shown.append(f"{float((high - low) * length) * dbu:.3f} um ({first.x * dbu:.3f}, {first.y * dbu:.3f})"
                         f"-({last.x * dbu:.3f}, {last.y * dbu:.3f}) on an edge running {running}, facing {facing}")
        more = len(stretches) - len(shown)
        tail = f" and {more} more" if more > 0 else ""
        lines.append(f"FAIL shield edges: {head} in {many(len(stretches), 'stretch', 'stretches')}: "
                     f"{'; '.join(shown)}{tail}")

    # Cover the grown VC with VSS Metal3
    grown = vc.sized(int(round(SHIELD_REACH / dbu)))
    exempt_region = db.Region()
    for box in exempt:
        exempt_region.insert(box)
    left = (grown - exempt_region) - cover
    if left.is_empty():
        lines.append(f"ok shield cover: VSS Metal3 covers VC Metal2 grown by {SHIELD_REACH} um outside "
                     f"{many(len(exempt), 'exempt box', 'exempt boxes')}")
    else:
        lines.append(f"FAIL shield cover: {left.area() * dbu * dbu:.4f} um2 of VC Metal2 grown by {SHIELD_REACH} um "
                     f"lies outside VSS Metal3 and the exempt boxes: {boxes(left, dbu)}")
    return lines


def run_proof(kind, prove, *arguments):
    """Print the lines of one proof and return those that failed."""
    try:
        result = prove(*arguments)
    except Miss as error:
        line = f"FAIL {kind}: {error}"
        print(line)
        return [line]
    lines = result if isinstance(result, list) else [f"ok {kind}: {result}"]
    for line in lines:
        print(line)
    return [line for line in lines if line.startswith("FAIL")]


def main(path, netlist_path, only):
    unknown = [name for name in only if name not in PROOFS]
    if unknown:
        raise ProofError(f"no proof named {', '.join(unknown)}; the proofs are {', '.join(PROOFS)}")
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

    # Prove the matched rows
    failures = []
    if {"centroids", "dummies", "mirror"} & set(only):
        found = instances(layout, top)
        halves = device_instances(found)
        if "centroids" in only:
            failures += prove_centroids(halves, dbu)
        dummy_failures, rows = prove_dummies(found, halves, dbu, "dummies" in only)
        if "dummies" in only:
            failures += dummy_failures
        if "mirror" in only:
            failures += prove_mirror(layout, top, rows, axis, dbu)
    netlist = None
    if {"pins", "shield"} & set(only):
        netlist = read_netlist(netlist_path, top.name)
    if "pins" in only:
        failures += prove_pins(layout, top, axis, netlist[1]["ports"], dbu)
    if "routing" in only:
        failures += prove_routing(layout, top, frame, dbu)

    # Prove the rings and the shield on the extracted nets
    if {"ring", "nring", "shield"} & set(only):
        regions = {name: layer_region(layout, top, name, LAYERS) for name in ("Activ", "pSD", "NWell", *CONDUCTORS)}
        nets = Nets(layout, top, regions)
        labels = pin_labels(layout, top)
        if "ring" in only:
            failures += run_proof("ring p+", prove_ring, regions, nets, dbu)
        if "nring" in only:
            failures += run_proof("nring n+", prove_nring, regions, nets, dbu)
        if "shield" in only:
            failures += run_proof("shield", prove_shield, regions, nets, labels, netlist, dbu)

    chosen = "" if set(only) == set(PROOFS) else f" of {', '.join(only)}"
    if failures:
        print(f"layout proof: {len(failures)} proofs{chosen} failed")
        return 1
    print(f"layout proof: every proof{chosen} holds")
    return 0


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Layout proof of the transconductor cell")
    parser.add_argument("gds")
    parser.add_argument("--netlist", default=os.path.normpath(NETLIST))
    parser.add_argument("--only", default=",".join(PROOFS))
    options = parser.parse_args()
    try:
        status = main(options.gds, options.netlist, [name for name in options.only.split(",") if name])
    except ProofError as error:
        print(f"FAIL layout proof: {error}")
        sys.exit(1)
    sys.exit(status)
