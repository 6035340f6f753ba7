# Small layouts for the wide-metal check

import os
import sys

import klayout.db as db

# Layers of the kit by name
LAYERS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
    "Ind": (27, 0),
}
REQUIRED = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")

# Squares that keep every lower metal in the file: under each wide-line
# width, at the kit's least area (M1.d 0.09 um2, Mn.d 0.144 um2)
FILLER = {"Metal1": 0.3, "Metal2": 0.38, "Metal3": 0.38, "Metal4": 0.38, "Metal5": 0.38}
FILLER_X = -20.0

# Step between the cases in the one layout for the kit's deck, in um
DECK_STEP = 100.0

# Widths of the neighbours, at least those of M1.a, Mn.a and TM2.a
NEIGHBOUR = {"Metal1": 0.2, "Metal2": 0.2, "Metal3": 0.5, "TopMetal2": 2.0}


class Sheet:
    """Boxes in um, by layer name."""

    def __init__(self):
        self.boxes = []

    def box(self, layer, left, bottom, right, top):
        self.boxes.append((layer, (left, bottom, right, top)))

    def drawn(self, drop=()):
        """The boxes with a filler on every lower metal but those dropped."""
        boxes = [item for item in self.boxes if item[0] not in drop]
        for step, layer in enumerate(REQUIRED):
            if layer in drop:
                continue
            size = FILLER[layer]
            boxes.append((layer, (FILLER_X, 2 * step, FILLER_X + size, 2 * step + size)))
        return boxes


def write(path, placed):
    """A layout of one top cell from (boxes, x shift in um) pairs."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("wide_metal_case")
    for boxes, shift in placed:
        for layer, (left, bottom, right, top_edge) in boxes:
            corners = (left + shift, bottom, right + shift, top_edge)
            box = db.Box(*(int(round(value * 1000)) for value in corners))
            top.shapes(layout.layer(*LAYERS[layer])).insert(box)
    layout.write(path)


def beside(layer, width, length, space, run):
    """A wide line along x from 0 and a neighbour above it, its run centred on the line."""
    sheet = Sheet()
    sheet.box(layer, 0, 0, length, width)
    start = round((length - run) / 2, 3)
    bottom = width + space
    sheet.box(layer, start, bottom, start + run, bottom + NEIGHBOUR[layer])
    return sheet


def notch(layer, width, length, space, run):
    """A wide line with an arm of the same polygon folded back over it, a notch apart."""
    sheet = Sheet()
    arm = NEIGHBOUR[layer]
    top = width + space
    sheet.box(layer, 0, 0, length, width)
    sheet.box(layer, length, 0, length + arm, top + arm)
    sheet.box(layer, length - run, top, length + arm, top + arm)
    return sheet


def cases():
    made = {}

    # Metal1: a line of 0.31 um against the 0.22 um of M1.e, and one of 0.30 um
    made["m1_wide_0220"] = beside("Metal1", 0.31, 3.0, 0.22, 1.01)
    made["m1_wide_0215"] = beside("Metal1", 0.31, 3.0, 0.215, 1.01)
    made["m1_narrow_0180"] = beside("Metal1", 0.30, 3.0, 0.18, 1.01)
    made["m1_notch_0215"] = notch("Metal1", 0.31, 3.0, 0.215, 1.01)

    # Metal2: the width of 0.39 um, the space of 0.24 um and the run of 1 um of M2.e
    made["m2_narrow_0210"] = beside("Metal2", 0.39, 3.0, 0.21, 1.01)
    made["m2_wide_0210"] = beside("Metal2", 0.395, 3.0, 0.21, 1.01)
    made["m2_wide_0240"] = beside("Metal2", 0.4, 3.0, 0.24, 1.01)
    made["m2_wide_0235"] = beside("Metal2", 0.4, 3.0, 0.235, 1.01)
    made["m2_run_1000"] = beside("Metal2", 0.4, 3.0, 0.22, 1.0)
    made["m2_run_1001"] = beside("Metal2", 0.4, 3.0, 0.22, 1.001)
    made["m2_run_1010"] = beside("Metal2", 0.4, 3.0, 0.22, 1.01)

    # Metal3: the width and run of 10 um and the space of 0.6 um of M3.f
    made["m3_huge_0600"] = beside("Metal3", 10.01, 12.0, 0.6, 10.01)
    made["m3_huge_0595"] = beside("Metal3", 10.01, 12.0, 0.595, 10.01)
    made["m3_width_10"] = beside("Metal3", 10.0, 12.0, 0.595, 10.01)
    made["m3_run_10"] = beside("Metal3", 10.01, 12.0, 0.595, 10.0)

    # TopMetal2: the width of 5 um, run of 50 um and space of 5 um of TM2.bR
    made["tm2_wide_5000"] = beside("TopMetal2", 5.01, 55.0, 5.0, 50.01)
    made["tm2_wide_4995"] = beside("TopMetal2", 5.01, 55.0, 4.995, 50.01)

    # Cover the wide line of 4.995 um with the inductor marker, which the kit leaves out
    sheet = beside("TopMetal2", 5.01, 55.0, 4.995, 50.01)
    sheet.box("Ind", -1, -1, 56, 5.01)
    made["tm2_inductor_4995"] = sheet
    return made


def main(folder):
    os.makedirs(folder, exist_ok=True)
    made = cases()
    for name, sheet in made.items():
        path = os.path.join(folder, f"{name}.gds")
        write(path, [(sheet.drawn(), 0.0)])
        print(f"wide_metal_cases: {path}")

    # Draw the passing Metal1 case without Metal3
    path = os.path.join(folder, "no_metal3.gds")
    write(path, [(made["m1_wide_0220"].drawn(drop=("Metal3",)), 0.0)])
    print(f"wide_metal_cases: {path}")

    # Set every case side by side for one run of the kit's deck, with an index
    placed = []
    index = []
    for step, (name, sheet) in enumerate(made.items()):
        placed.append((sheet.drawn(), step * DECK_STEP))
        index.append(f"{name} {step * DECK_STEP:g}\n")
    path = os.path.join(folder, "deck_cases.gds")
    write(path, placed)
    with open(os.path.join(folder, "deck_cases.txt"), "w") as stream:
        stream.writelines(index)
    print(f"wide_metal_cases: {path}, {len(placed)} cases {DECK_STEP:g} um apart")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: wide_metal_cases.py FOLDER")
    main(sys.argv[1])
