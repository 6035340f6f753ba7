# GDS helpers of the layout scripts

import klayout.db as db

# Drawing layers of the kit (layers_def.drc, sg13g2.lyp), with the text
# datatype 25 of each metal
KIT_LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
    "Metal1": (8, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopMetal1": (126, 0),
    "TopMetal2": (134, 0),
}
TEXT_DATATYPE = 25


def kit_layers(*names):
    """The kit's layer numbers of the named layers, in order."""
    return {name: KIT_LAYERS[name] for name in names}


class GdsError(Exception):
    """A fault that stops a script."""


def um(value, dbu):
    return f"{value * dbu:.3f}"


def many(number, word, plural=None):
    return f"{number} {word if number == 1 else plural or word + 's'}"


def point(spot, dbu):
    return f"({um(spot.x, dbu)}, {um(spot.y, dbu)})"


def corners(box, dbu):
    return f"({um(box.left, dbu)}, {um(box.bottom, dbu)})-({um(box.right, dbu)}, {um(box.top, dbu)})"


def boxes(region, dbu, most=3):
    """The boxes of the first pieces of a region, for a report."""
    pieces = [polygon.bbox() for polygon in region.each()]
    pieces.sort(key=lambda box: (box.left, box.bottom))
    text = ", ".join(corners(box, dbu) for box in pieces[:most])
    if len(pieces) > most:
        text += f" and {len(pieces) - most} more"
    return text


def read_layout(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise GdsError(f"cannot read {path}: {error}".strip())
    tops = layout.top_cells()
    if len(tops) != 1:
        raise GdsError(f"{path} has {len(tops)} top cells, not one")
    return layout, tops[0]
