import sys

import klayout.db as db


def cut(layout, top, left, bottom, right, top_edge):
    hole = db.Region(db.DBox(left, bottom, right, top_edge).to_itype(layout.dbu))
    for index in layout.layer_indexes():
        shapes = top.shapes(index)
        region = db.Region(shapes)
        if region.is_empty():
            continue
        texts = [shape.text for shape in shapes.each() if shape.is_text()]
        shapes.clear()
        shapes.insert(region - hole)
        for text in texts:
            shapes.insert(text)


def move(layout, top, x, y, dx, dy):
    origin = db.DPoint(x, y).to_itype(layout.dbu)
    found = []
    instances = top.begin_instances_rec()
    while not instances.at_end():
        trans = instances.trans() * instances.inst_trans()
        if instances.inst_cell().is_leaf() and trans.disp == db.Vector(origin):
            found.append((instances.cell(), instances.trans(), instances.current_inst_element().inst()))
        instances.next()
    if len(found) != 1:
        sys.exit("%d devices have their origin at %g, %g um" % (len(found), x, y))

    # the shift is applied in the parent cell, which must be placed once and unrotated
    parent, parent_trans, instance = found[0]
    if parent_trans.is_mag() or parent_trans.angle != 0 or parent_trans.is_mirror():
        sys.exit("the parent of the device at %g, %g um is rotated or scaled" % (x, y))
    if parent.cell_index() != top.cell_index() and len(list(parent.each_parent_inst())) != 1:
        sys.exit("the parent of the device at %g, %g um is placed more than once" % (x, y))
    instance.transform(db.Trans(int(dx), int(dy)))


def clear(layout, top, layer, datatype):
    index = layout.find_layer(int(layer), int(datatype))
    if index is None:
        sys.exit("no layer %d/%d" % (layer, datatype))
    top.shapes(index).clear()


def paint(layout, top, layer, datatype, left, bottom, right, top_edge):
    box = db.DBox(left, bottom, right, top_edge).to_itype(layout.dbu)
    top.shapes(layout.layer(int(layer), int(datatype))).insert(box)


def strip(layout, top):
    for index in layout.layer_indexes():
        shapes = top.shapes(index)
        for shape in [shape for shape in shapes.each() if shape.is_text()]:
            shapes.erase(shape)


def main():
    command, source, target = sys.argv[1:4]
    values = [float(value) for value in sys.argv[4:]]
    layout = db.Layout()
    layout.read(source)
    top = layout.top_cell()
    if command == "cut" and len(values) == 4:
        cut(layout, top, *values)
    elif command == "move" and len(values) == 4:
        move(layout, top, *values)
    elif command == "clear" and len(values) == 2:
        clear(layout, top, *values)
    elif command == "paint" and len(values) == 6:
        paint(layout, top, *values)
    elif command == "strip" and not values:
        strip(layout, top)
    else:
        sys.exit("usage: edit_gds.py cut|move|clear|paint|strip SOURCE TARGET [values]")
    layout.write(target)


main()
