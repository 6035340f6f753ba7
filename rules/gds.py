# GDS helpers of the layout scripts

import klayout.db as db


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
