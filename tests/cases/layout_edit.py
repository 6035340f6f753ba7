# Layout edits for the proof tests

import sys

import klayout.db as db

NAME_PROPERTY = 61
TEXT_LAYERS = [(8, 25), (10, 25), (30, 25), (50, 25), (67, 25)]


def find_instance(top, name):
    for instance in top.each_inst():
        if instance.property(NAME_PROPERTY) == name:
            return instance
    sys.exit(f"layout_edit: no instance {name}")


def gate_box(layout, instance):
    activ = layout.find_layer(1, 0)
    poly = layout.find_layer(5, 0)
    cell = instance.cell
    gates = db.Region(cell.begin_shapes_rec(activ)) & db.Region(cell.begin_shapes_rec(poly))
    return gates.transformed(instance.cplx_trans).bbox()


def flatten_layer(layout, top, layer, datatype):
    """The merged layer, taken out of every cell and kept for the top."""
    index = layout.find_layer(layer, datatype)
    if index is None:
        index = layout.layer(layer, datatype)
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    for cell in layout.each_cell():
        cell.shapes(index).clear()
    return index, region


def gap_square(layout, top, first, second, half):
    """A square of 2 * half um centred in the gap between two instances."""
    a = gate_box(layout, find_instance(top, first))
    b = gate_box(layout, find_instance(top, second))
    x = (a.right + b.left) // 2
    y = (max(a.bottom, b.bottom) + min(a.top, b.top)) // 2
    size = int(round(half / layout.dbu))
    return db.Box(x - size, y - size, x + size, y + size)


def main(source, target, edit, args):
    layout = db.Layout()
    layout.read(source)
    top = layout.top_cells()[0]
    dbu = layout.dbu

    # Move one instance by dx dy um
    if edit == "move":
        name, dx, dy = args
        instance = find_instance(top, name)
        shift = db.Trans(db.Vector(int(round(float(dx) / dbu)), int(round(float(dy) / dbu))))
        instance.transform(shift)
    # Give one instance the cell of another, in place
    elif edit == "recell":
        name, other = args
        instance = find_instance(top, name)
        instance.cell_index = find_instance(top, other).cell_index
    elif edit == "delete":
        find_instance(top, args[0]).delete()

    # Add a square to a layer in the top cell, or cut one out of the
    # flattened layer, between two instances
    elif edit in ("add", "cut"):
        spec, first, second = args
        layer, datatype = (int(part) for part in spec.split("/"))
        box = gap_square(layout, top, first, second, 0.1)
        if edit == "add":
            top.shapes(layout.layer(layer, datatype)).insert(box)
        else:
            index, region = flatten_layer(layout, top, layer, datatype)
            top.shapes(index).insert(region - db.Region(box))
        print(f"layout_edit: {edit} {spec} at {box.center().x * dbu:.3f}, {box.center().y * dbu:.3f}")
    # Draw a box on a layer in the top cell, in um
    elif edit == "box":
        spec, x1, y1, x2, y2 = args
        layer, datatype = (int(part) for part in spec.split("/"))
        corners = [int(round(float(value) / dbu)) for value in (x1, y1, x2, y2)]
        top.shapes(layout.layer(layer, datatype)).insert(db.Box(*corners))

    # Move the label of one pin by dx dy um, on whichever metal text layer it stands
    elif edit == "label":
        name, dx, dy = args
        moved = 0
        for spec in TEXT_LAYERS:
            index = layout.find_layer(*spec)
            if index is None:
                continue
            for shape in top.shapes(index).each():
                if shape.is_text() and shape.text_string == name:
                    shape.text_pos = shape.text_pos + db.Vector(int(round(float(dx) / dbu)),
                                                                int(round(float(dy) / dbu)))
                    moved += 1
        if moved != 1:
            sys.exit(f"layout_edit: {moved} labels {name}")
    elif edit == "droplayer":
        layer, datatype = (int(part) for part in args[0].split("/"))
        index = layout.find_layer(layer, datatype)
        if index is None:
            sys.exit(f"layout_edit: no layer {args[0]}")
        layout.delete_layer(index)

    # Keep the first kilobyte of the GDS and end it there
    elif edit == "truncate":
        with open(source, "rb") as stream:
            head = stream.read(1024)
        with open(target, "wb") as stream:
            stream.write(head)
        return
    else:
        sys.exit(f"layout_edit: no edit {edit}")
    layout.write(target)


if __name__ == "__main__":
    if len(sys.argv) < 4:
        sys.exit("usage: layout_edit.py IN.gds OUT.gds EDIT [ARGS]")
    main(sys.argv[1], sys.argv[2], sys.argv[3], sys.argv[4:])
