import argparse

import klayout.db as db

# SG13G2 layer numbers, written out here apart from the check's own reading of the kit's table
ACTIV, PSD, CONT, RES, TRANS, EMITTER, TEXT = (1, 0), (14, 0), (6, 0), (24, 0), (26, 0), (33, 0), (63, 0)
METAL1, METAL1_PIN, METAL1_TEXT, VIA1, METAL2, METAL2_TEXT = (8, 0), (8, 2), (8, 25), (19, 0), (10, 0), (10, 25)
PITCH = 1850


# a stand-in for an npn13G2 PCell: emitter windows, outline and a collector pin labelled C
def transistor(layout, emitters):
    cell = layout.create_cell("npn_nx%d" % emitters)
    right = PITCH * (emitters - 1)
    for index in range(emitters):
        cell.shapes(layout.layer(*EMITTER)).insert(db.Box(index * PITCH - 35, -450, index * PITCH + 35, 450))
    cell.shapes(layout.layer(*TRANS)).insert(db.Box(-2450, -2430, right + 2450, 2880))
    pin = db.Box(-925, 1010, right + 925, 1250)
    cell.shapes(layout.layer(*METAL1)).insert(pin)
    cell.shapes(layout.layer(*METAL1_PIN)).insert(pin)
    cell.shapes(layout.layer(*TEXT)).insert(db.Text("C", 0, 1130))
    return cell


# a leaf cell with neither collector nor emitter, as an rppd or cmim PCell would be
def resistor(layout):
    cell = layout.create_cell("res")
    cell.shapes(layout.layer(*RES)).insert(db.Box(-1000, -3000, 1000, 3000))
    return cell


def ring(layout, cell, opening):
    band = db.Region(opening.enlarged(1000, 1000)) - db.Region(opening)
    for spec in (ACTIV, PSD, METAL1):
        cell.shapes(layout.layer(*spec)).insert(band)
    middle = opening.center()
    for x, y in ((opening.left - 500, middle.y), (opening.right + 500, middle.y),
                 (middle.x, opening.bottom - 500), (middle.x, opening.top + 500)):
        cell.shapes(layout.layer(*CONT)).insert(db.Box(x - 80, y - 80, x + 80, y + 80))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("target")
    parser.add_argument("devices", nargs="*", help="NET:NX:X:Y with X and Y in nm; NET is IN, OUT, D or R")
    parser.add_argument("--ring", nargs=4, type=int, metavar=("LEFT", "BOTTOM", "RIGHT", "TOP"))
    arguments = parser.parse_args()

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("synthetic")
    holder = layout.create_cell("synthetic_devices")
    top.insert(db.CellInstArray(holder.cell_index(), db.Trans()))
    cells = {}
    straps = {"IN": [], "OUT": []}
    outline = db.Box()
    for entry in arguments.devices:
        net, emitters, x, y = entry.split(":")
        emitters, x, y = int(emitters), int(x), int(y)
        key = "res" if net == "R" else emitters
        if key not in cells:
            cells[key] = resistor(layout) if net == "R" else transistor(layout, emitters)
        holder.insert(db.CellInstArray(cells[key].cell_index(), db.Trans(x, y)))
        outline += cells[key].bbox().moved(x, y)
        if net in straps:
            straps[net].append((x, y + 1130))

    # OUT on Metal1, IN on Metal2 through a Via1 cut in the collector pin
    out_bus = outline.top + 2000
    in_bus = outline.top + 4000
    for x, y in straps["OUT"]:
        top.shapes(layout.layer(*METAL1)).insert(db.Box(x - 300, y, x + 300, out_bus + 800))
    for x, y in straps["IN"]:
        top.shapes(layout.layer(*VIA1)).insert(db.Box(x - 95, y - 95, x + 95, y + 95))
        top.shapes(layout.layer(*METAL2)).insert(db.Box(x - 300, y - 100, x + 300, in_bus + 800))
    for net, layer, text, bottom in (("OUT", METAL1, METAL1_TEXT, out_bus), ("IN", METAL2, METAL2_TEXT, in_bus)):
        if straps[net]:
            left = min(x for x, _ in straps[net]) - 300
            right = max(x for x, _ in straps[net]) + 300
            top.shapes(layout.layer(*layer)).insert(db.Box(left, bottom, right, bottom + 800))
            top.shapes(layout.layer(*text)).insert(db.Text(net, left + 300, bottom + 400))
            outline += db.Box(left, bottom, right, bottom + 800)

    opening = db.Box(*arguments.ring) if arguments.ring else outline.enlarged(1000, 1000)
    ring(layout, top, opening)
    layout.write(arguments.target)


main()
