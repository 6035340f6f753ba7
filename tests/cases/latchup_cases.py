# Small layouts for the latch-up measure

import os
import sys

import klayout.db as db

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Metal1": (8, 0),
    "Metal1.text": (8, 25),
}
CONTACT = 0.16
ENCLOSURE = 0.03


class Sheet:
    """Boxes and labels in um, by layer name."""

    def __init__(self):
        self.boxes = []
        self.labels = []

    def box(self, layer, left, bottom, right, top):
        self.boxes.append((layer, (left, bottom, right, top)))

    def polygon(self, layer, points):
        self.boxes.append((layer, tuple(points)))

    def label(self, layer, text, x, y):
        self.labels.append((layer, text, x, y))

    def tie(self, left, bottom, right, top, contact=True, label=True):
        """A p+ tie with a contact, its Metal1 and the VSS label on it."""
        self.box("Activ", left, bottom, right, top)
        self.box("pSD", left - ENCLOSURE, bottom - ENCLOSURE, right + ENCLOSURE, top + ENCLOSURE)
        x = (left + right) / 2
        y = (bottom + top) / 2
        if contact:
            self.box("Cont", x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2)
        self.box("Metal1", left, bottom, right, top)
        if label:
            self.label("Metal1.text", "VSS", x, y)

    def well_tap(self):
        """An n-well with its N+ tap 30 um and more from the ties, which the measure must leave out."""
        self.box("NWell", 30, 30, 34, 34)
        self.box("Activ", 31, 31, 33, 33)

    def write(self, path, skip=()):
        layout = db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell("latchup")
        indexes = {name: layout.layer(*spec) for name, spec in LAYERS.items() if name not in skip}
        regions = {name: db.Region() for name in indexes}
        for layer, corners in self.boxes:
            if layer in skip:
                continue
            if isinstance(corners[0], tuple):
                points = [db.Point(int(round(x * 1000)), int(round(y * 1000))) for x, y in corners]
                regions[layer].insert(db.Polygon(points))
                continue
            left, bottom, right, top_edge = (int(round(value * 1000)) for value in corners)
            regions[layer].insert(db.Box(left, bottom, right, top_edge))
        for name, region in regions.items():
            region.merge()
            top.shapes(indexes[name]).insert(region)
        for layer, text, x, y in self.labels:
            if layer not in skip:
                top.shapes(indexes[layer]).insert(db.Text(text, db.Trans(db.Vector(int(round(x * 1000)),
                                                                                 int(round(y * 1000))))))
        layout.write(path)


def corner_case(right, top, left=5, bottom=0):
    """A tie with its corner at the origin and an N+ area from (left, bottom) to (right, top)."""
    sheet = Sheet()
    sheet.tie(-1, -1, 0, 0)
    sheet.box("Activ", left, bottom, right, top)
    sheet.well_tap()
    return sheet


def two_areas(left, right):
    """A tie at the origin with an N+ area 3 um high on each side, their outer ends at -left and right."""
    sheet = Sheet()
    sheet.tie(-0.5, -0.5, 0.5, 0.5)
    sheet.box("Activ", -left, 0, -5, 3)
    sheet.box("Activ", 5, 0, right, 3)
    sheet.well_tap()
    return sheet


def two_ties(near_left):
    """An N+ area from (0, 0) to (4, 3) between a tie 1 um from it and one 10 um from it."""
    sheet = Sheet()
    if near_left:
        sheet.tie(-2, 0, -1, 1)
        sheet.tie(14, 0, 15, 1)
    else:
        sheet.tie(-11, 0, -10, 1)
        sheet.tie(5, 0, 6, 1)
    sheet.box("Activ", 0, 0, 4, 3)
    sheet.well_tap()
    return sheet


def beside(contact=True, label=True):
    """The area from (5, 0) to (10, 3) with a second p+ piece 1 um right of it."""
    sheet = corner_case(10, 3)
    sheet.tie(11, 0, 12, 1, contact, label)
    return sheet


def cases():
    """Every case by name, with the shapes that make it and the layers left out."""
    made = {}
    made["inside"] = corner_case(16, 11.985)
    made["on_limit"] = corner_case(16, 12)
    made["outside"] = corner_case(16, 12.015)
    made["far_first"] = two_areas(12, 10)
    made["far_second"] = two_areas(10, 12)
    made["near_tie_first"] = two_ties(True)
    made["near_tie_second"] = two_ties(False)

    # Draw an L with its far arm in the lower or the upper rectangle
    sheet = Sheet()
    sheet.tie(-1, -1, 0, 0)
    sheet.box("Activ", 5, 0, 15, 2)
    sheet.box("Activ", 5, 0, 7, 8)
    sheet.well_tap()
    made["arm_lower"] = sheet
    sheet = Sheet()
    sheet.tie(-1, -1, 0, 0)
    sheet.box("Activ", 0, 5, 2, 15)
    sheet.box("Activ", 0, 5, 8, 7)
    sheet.well_tap()
    made["arm_upper"] = sheet

    made["beside_tied"] = beside()
    made["beside_no_contact"] = beside(contact=False)
    made["beside_no_label"] = beside(label=False)

    # Cross the area with a gate
    sheet = corner_case(10, 3)
    sheet.box("GatPoly", 7, -0.2, 8, 3.2)
    made["gate"] = sheet

    made["far_away"] = corner_case(25, 3, left=22)
    made["octagon"] = corner_case(20, 8.25, left=19.85, bottom=8.1)

    # Put a p+ piece without a contact 1 um right of the far area
    sheet = corner_case(25, 3, left=22)
    sheet.tie(26, 0, 27, 1, contact=False)
    made["far_untied_beside"] = sheet

    # Cut the far corner of the area at 45 degrees
    sheet = corner_case(10, 3)
    sheet.polygon("Activ", [(12, 0), (15, 0), (15, 1), (14, 2), (12, 2)])
    made["slanted"] = sheet

    # Leave the only tie without a contact, with one on the N+ area alone
    sheet = Sheet()
    sheet.tie(-1, -1, 0, 0, contact=False)
    sheet.box("Activ", 5, 0, 10, 3)
    sheet.box("Cont", 7.42, 1.42, 7.58, 1.58)
    sheet.box("Metal1", 7.3, 1.3, 7.7, 1.7)
    sheet.well_tap()
    made["no_tie"] = sheet

    # Drop the label
    sheet = corner_case(10, 3)
    sheet.labels = []
    made["no_label"] = sheet

    # Put the only tie's label beside its Metal1
    sheet = corner_case(10, 3)
    sheet.labels = [("Metal1.text", "VSS", -3, -3)]
    made["label_off_metal"] = sheet
    return made


def main(folder):
    os.makedirs(folder, exist_ok=True)
    made = cases()
    for name, sheet in made.items():
        path = os.path.join(folder, f"{name}.gds")
        sheet.write(path)
        print(f"latchup_cases: {path}")

    # Write the inside case once more without pSD
    path = os.path.join(folder, "no_psd.gds")
    made["inside"].write(path, skip=("pSD",))
    print(f"latchup_cases: {path}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: latchup_cases.py FOLDER")
    main(sys.argv[1])
