# Small layouts for the ring and shield proofs

import os
import sys

import klayout.db as db

# Layers of the kit by name
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Metal1": (8, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "Metal1.text": (8, 25),
    "Metal2.text": (10, 25),
    "Metal5.text": (67, 25),
}
CONTACT = 0.16
VIA = 0.19
BAR = 0.36

# Gate contacts of M6 and M7 and the dummy beside M6, by x of the finger centre
M6 = -2.0
M7 = 2.0
DUMMY = -4.5


class Sheet:
    """Boxes and labels in um, by layer name."""

    def __init__(self):
        self.boxes = []
        self.labels = []

    def box(self, layer, left, bottom, right, top):
        self.boxes.append((layer, (left, bottom, right, top)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def ring(self, layer, left, bottom, right, top, width):
        self.box(layer, left, bottom, right, bottom + width)
        self.box(layer, left, top - width, right, top)
        self.box(layer, left, bottom, left + width, top)
        self.box(layer, right - width, bottom, right, top)

    def label(self, layer, text, x, y):
        self.labels.append((layer, text, x, y))

    def drop(self, layer, box):
        def grid(corners):
            return tuple(int(round(value * 1000)) for value in corners)

        count = len(self.boxes)
        self.boxes = [item for item in self.boxes if item[0] != layer or grid(item[1]) != grid(box)]
        if len(self.boxes) != count - 1:
            sys.exit(f"proof_cases: no {layer} box {box} to drop")

    def write(self, path):
        layout = db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell("transconductor")
        indexes = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
        region = {name: db.Region() for name in LAYERS}
        for layer, corners in self.boxes:
            left, bottom, right, top_edge = (int(round(value * 1000)) for value in corners)
            region[layer].insert(db.Box(left, bottom, right, top_edge))
        for name, shapes in region.items():
            shapes.merge()
            top.shapes(indexes[name]).insert(shapes)
        for layer, text, x, y in self.labels:
            top.shapes(indexes[layer]).insert(db.Text(text, db.Trans(db.Vector(int(round(x * 1000)),
                                                                               int(round(y * 1000))))))
        layout.write(path)


def p_ring(sheet, contacts=True):
    """The p+ substrate ring tied to VSS on Metal1."""
    sheet.ring("Activ", -10, 0, 10, 20, BAR)
    sheet.ring("Metal1", -10, 0, 10, 20, BAR)
    sheet.box("pSD", -10.03, -0.03, 10.03, 0.39)
    sheet.box("pSD", -10.03, 19.61, 10.03, 20.03)
    sheet.box("pSD", -10.03, -0.03, -9.61, 20.03)
    sheet.box("pSD", 9.61, -0.03, 10.03, 20.03)
    if contacts:
        for step in range(-9, 10):
            sheet.square("Cont", step, 0.18, CONTACT)
            sheet.square("Cont", step, 19.82, CONTACT)
        for step in range(1, 20):
            sheet.square("Cont", -9.82, step, CONTACT)
            sheet.square("Cont", 9.82, step, CONTACT)
    sheet.label("Metal1.text", "VSS", 0, 0.18)


def well(sheet, contacts=True):
    """The n-well with two PMOS inside an n+ ring tied to VDD."""
    sheet.box("NWell", -6, 13.5, 6, 19)
    sheet.ring("Activ", -5.5, 14, 5.5, 18.5, BAR)
    sheet.ring("Metal1", -5.5, 14, 5.5, 18.5, BAR)
    if contacts:
        for step in range(-5, 6):
            sheet.square("Cont", step, 14.18, CONTACT)
            sheet.square("Cont", step, 18.32, CONTACT)
    sheet.box("Activ", -3, 15.2, 3, 17.2)
    sheet.box("pSD", -3.2, 15.0, 3.2, 17.4)
    sheet.box("GatPoly", -1.5, 14.9, -0.5, 17.5)
    sheet.box("GatPoly", 0.5, 14.9, 1.5, 17.5)
    sheet.label("Metal1.text", "VDD", 0, 18.32)


def gate_below(sheet, x):
    """An NMOS finger whose gate contact stands under the VC line."""
    sheet.box("Activ", x - 1, 2, x + 1, 4)
    sheet.box("GatPoly", x - 0.5, 1.82, x + 0.5, 5.3)
    sheet.square("Cont", x, 5.15, CONTACT)
    sheet.box("Metal1", x - 0.2, 4.95, x + 0.2, 5.7)
    sheet.square("Via1", x, 5.5, VIA)
    sheet.box("Metal2", x - 0.25, 5.3, x + 0.25, 6.15)


def gate_above(sheet, x):
    """An NMOS finger of the upper row whose gate contact hangs below it."""
    sheet.box("Activ", x - 1, 9.5, x + 1, 11.5)
    sheet.box("GatPoly", x - 0.5, 7.7, x + 0.5, 11.68)
    sheet.square("Cont", x, 7.85, CONTACT)
    sheet.box("Metal1", x - 0.2, 7.3, x + 0.2, 8.05)
    sheet.square("Via1", x, 7.55, VIA)
    sheet.box("Metal2", x - 0.25, 7.4, x + 0.25, 8.0)


def devices(sheet):
    """A dummy with its gate on VSS Metal2 1 um below VC, and one more NMOS."""
    sheet.box("Activ", DUMMY - 0.8, 2, DUMMY + 0.8, 4)
    sheet.box("GatPoly", DUMMY - 0.5, 1.82, DUMMY + 0.5, 4.6)
    sheet.square("Cont", DUMMY, 4.45, CONTACT)
    sheet.box("Metal1", DUMMY - 0.2, 4.25, DUMMY + 0.2, 4.85)
    sheet.square("Via1", DUMMY, 4.65, VIA)
    sheet.box("Metal2", DUMMY - 0.25, 4.35, DUMMY + 0.25, 4.85)
    sheet.square("Via2", DUMMY, 4.6, VIA)
    sheet.box("Activ", 4.5, 2, 6.5, 4)
    sheet.box("GatPoly", 5, 1.82, 6, 4.18)


def pins(sheet, vc=(-10.5, 6.0)):
    """Metal5 pads at the side edges, mirrored about x = 0, and the VC label."""
    for name, y in (("INP", 10.0), ("OUTP", 9.0), ("V0", 3.0)):
        sheet.box("Metal5", -10.8, y - 0.2, -10.4, y + 0.2)
        sheet.label("Metal5.text", name, -10.6, y)
    for name, y in (("INN", 10.0), ("OUTN", 9.0)):
        sheet.box("Metal5", 10.4, y - 0.2, 10.8, y + 0.2)
        sheet.label("Metal5.text", name, 10.6, y)
    if vc:
        sheet.label("Metal2.text", "VC", *vc)


def stack(sheet):
    """A VSS stack from the Metal3 cover up to Metal5."""
    sheet.square("Via3", -6, 6, VIA)
    sheet.square("Metal4", -6, 6, 0.6)
    sheet.square("Via4", -6, 6, VIA)
    sheet.square("Metal5", -6, 6, 0.6)


def ties(sheet, points):
    """Via1 down to the ring or Via2 up to the cover, at (layer, x, y)."""
    for layer, x, y in points:
        sheet.square(layer, x, y, VIA)


def straight(sheet, top=(6.40, 6.70), end=2.8):
    """VC straight along y = 6 from the pin to M6 and M7, shielded on both sides."""
    sheet.box("Metal2", -10.5, 5.85, 2.25, 6.15)
    gate_below(sheet, M6)
    gate_below(sheet, M7)
    sheet.box("Metal2", -10.5, top[0], end, top[1])
    sheet.box("Metal2", 2.5, 5.3, 2.8, 6.7)
    sheet.box("Metal2", -10.5, 5.3, -2.5, 5.6)
    sheet.box("Metal2", -1.5, 5.3, 1.5, 5.6)
    middle = (top[0] + top[1]) / 2
    ties(sheet, [("Via1", -9.82, middle), ("Via1", -9.82, 5.45), ("Via2", -9, middle), ("Via2", -5, middle),
                 ("Via2", -1, middle), ("Via2", 1, middle), ("Via2", 2.65, 5.6), ("Via2", -9, 5.45),
                 ("Via2", -3, 5.45), ("Via2", 0, 5.45)])
    sheet.box("Metal3", -10.8, 4.2, 3.1, 6.9)


def bend(sheet):
    """VC from a pin at y = 8 down a jog at x = -7.15 to the line at y = 6."""
    sheet.box("Metal2", -10.5, 7.85, -7.0, 8.15)
    sheet.box("Metal2", -7.3, 5.85, -7.0, 8.15)
    sheet.box("Metal2", -7.3, 5.85, 2.25, 6.15)
    gate_below(sheet, M6)
    gate_below(sheet, M7)

    # Outer shield: above the upper run, right of the jog, above the line
    sheet.box("Metal2", -10.5, 8.4, -6.45, 8.7)
    sheet.box("Metal2", -6.75, 6.4, -6.45, 8.7)
    sheet.box("Metal2", -6.75, 6.4, 2.8, 6.7)
    sheet.box("Metal2", 2.5, 5.3, 2.8, 6.7)

    # Inner shield: below the upper run, left of the jog, below the line
    sheet.box("Metal2", -10.5, 7.3, -7.55, 7.6)
    sheet.box("Metal2", -7.85, 5.3, -7.55, 7.6)
    sheet.box("Metal2", -7.85, 5.3, -2.5, 5.6)
    sheet.box("Metal2", -1.5, 5.3, 1.5, 5.6)
    ties(sheet, [("Via1", -9.82, 8.55), ("Via1", -9.82, 7.45), ("Via2", -9, 8.55), ("Via2", -9, 7.45),
                 ("Via2", -5, 6.55), ("Via2", 1, 6.55), ("Via2", -7, 5.45), ("Via2", -3, 5.45),
                 ("Via2", 0, 5.45)])
    sheet.box("Metal3", -10.8, 4.2, 3.1, 6.9)
    sheet.box("Metal3", -10.8, 6.9, -6.2, 8.9)


def tee(sheet):
    """VC from a pin at y = 8 down a stem at x = 0 into a crossbar from M6 to M7."""
    sheet.box("Metal2", -10.5, 7.85, 0.15, 8.15)
    sheet.box("Metal2", -0.15, 5.85, 0.15, 8.15)
    sheet.box("Metal2", -2.25, 5.85, 2.25, 6.15)
    gate_below(sheet, M6)
    gate_below(sheet, M7)

    # Right shield: above the upper run, right of the stem, round the right end
    sheet.box("Metal2", -10.5, 8.4, 0.7, 8.7)
    sheet.box("Metal2", 0.4, 6.4, 0.7, 8.7)
    sheet.box("Metal2", 0.4, 6.4, 2.8, 6.7)
    sheet.box("Metal2", 2.5, 5.3, 2.8, 6.7)

    # Left shield: below the upper run, left of the stem, round the left end
    sheet.box("Metal2", -10.5, 7.3, -0.4, 7.6)
    sheet.box("Metal2", -0.7, 6.4, -0.4, 7.6)
    sheet.box("Metal2", -2.8, 6.4, -0.4, 6.7)
    sheet.box("Metal2", -2.8, 5.3, -2.5, 6.7)
    sheet.box("Metal2", -1.5, 5.3, 1.5, 5.6)
    ties(sheet, [("Via1", -9.82, 8.55), ("Via1", -9.82, 7.45), ("Via2", -9, 8.55), ("Via2", -9, 7.45),
                 ("Via2", -5, 8.55), ("Via2", 1.5, 6.55), ("Via2", -1.5, 6.55), ("Via2", 0, 5.45)])
    sheet.box("Metal3", -10.8, 4.2, 3.1, 6.9)
    sheet.box("Metal3", -10.8, 6.9, 1.0, 8.9)


def rows(sheet):
    """M7 in an upper row, reached by a VC run up from the line with no shield beside it."""
    sheet.box("Metal2", -10.5, 5.85, 2.15, 6.15)
    sheet.box("Metal2", 1.85, 5.85, 2.15, 7.4)
    gate_below(sheet, M6)
    gate_above(sheet, M7)
    sheet.box("Metal2", -10.5, 6.4, 1.6, 6.7)
    sheet.box("Metal2", -10.5, 5.3, -2.5, 5.6)
    sheet.box("Metal2", -1.5, 5.3, 2.7, 5.6)
    sheet.box("Metal2", 2.4, 5.3, 2.7, 6.4)
    ties(sheet, [("Via1", -9.82, 6.55), ("Via1", -9.82, 5.45), ("Via2", -9, 6.55), ("Via2", -5, 6.55),
                 ("Via2", -1, 6.55), ("Via2", -9, 5.45), ("Via2", -3, 5.45), ("Via2", 0, 5.45)])
    sheet.box("Metal3", -10.8, 4.2, 3.1, 6.9)
    sheet.box("Metal3", 1.2, 6.9, 3.1, 8.6)


def cell(route=straight, contacts=True, well_contacts=True, vc_label=(-10.5, 6.0), **options):
    sheet = Sheet()
    p_ring(sheet, contacts)
    well(sheet, well_contacts)
    devices(sheet)
    pins(sheet, vc_label)
    stack(sheet)
    route(sheet, **options)
    return sheet


def cases():
    """Every case by name, with the shapes that make it."""
    made = {}
    made["clean"] = cell()

    # Open the ring by one grid step in its left bar
    sheet = cell()
    sheet.drop("Activ", (-10, 0, -9.64, 20))
    sheet.box("Activ", -10, 0, -9.64, 10.0)
    sheet.box("Activ", -10, 10.005, -9.64, 20)
    made["ring_gap"] = sheet

    # Put an NMOS 0.5 um right of the ring
    sheet = cell()
    sheet.box("Activ", 10.5, 2, 12.1, 4)
    sheet.box("GatPoly", 10.8, 1.82, 11.8, 4.18)
    made["device_outside"] = sheet

    made["ring_untied"] = cell(contacts=False)

    # Put a PMOS in a well of its own beside the n+ ring
    sheet = cell()
    sheet.box("NWell", 6.5, 14, 9.2, 18)
    sheet.box("Activ", 7, 15.2, 8.6, 17.2)
    sheet.box("pSD", 6.8, 15, 8.8, 17.4)
    sheet.box("GatPoly", 7.3, 14.9, 8.3, 17.5)
    made["pmos_outside"] = sheet

    made["nring_untied"] = cell(well_contacts=False)

    # Take the shield off the south side of VC
    sheet = cell()
    sheet.drop("Metal2", (-10.5, 5.3, -2.5, 5.6))
    sheet.drop("Metal2", (-1.5, 5.3, 1.5, 5.6))
    made["shield_one_side"] = sheet

    # End the north line 0.25 um short of the convex corner of VC
    made["convex_end"] = cell(end=2.0)

    made["shield_at_reach"] = cell(top=(6.45, 6.75))
    made["shield_past_reach"] = cell(top=(6.455, 6.755))

    # Cut the south line 0.21 um wide beside the dummy
    sheet = cell()
    sheet.drop("Metal2", (-10.5, 5.3, -2.5, 5.6))
    sheet.box("Metal2", -10.5, 5.3, DUMMY - 0.105, 5.6)
    sheet.box("Metal2", DUMMY + 0.105, 5.3, -2.5, 5.6)
    made["shield_cut"] = sheet

    # Cut a slot 0.2 um wide across the Metal3 cover
    sheet = cell()
    sheet.drop("Metal3", (-10.8, 4.2, 3.1, 6.9))
    sheet.box("Metal3", -10.8, 4.2, -7.1, 6.9)
    sheet.box("Metal3", -6.9, 4.2, 3.1, 6.9)
    made["cover_cut"] = sheet

    made["rows"] = cell(route=rows)
    made["bend"] = cell(route=bend, vc_label=(-10.5, 8.0))
    made["tee"] = cell(route=tee, vc_label=(-10.5, 8.0))
    made["no_vc_label"] = cell(vc_label=None)

    # Drop the VSS label
    sheet = cell()
    sheet.labels = [item for item in sheet.labels if item[1] != "VSS"]
    made["no_vss_label"] = sheet
    return made


def main(folder):
    os.makedirs(folder, exist_ok=True)
    for name, sheet in cases().items():
        path = os.path.join(folder, f"{name}.gds")
        sheet.write(path)
        print(f"proof_cases: {path}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: proof_cases.py FOLDER")
    main(sys.argv[1])
