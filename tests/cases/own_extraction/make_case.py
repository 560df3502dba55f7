# Writes the test layouts of scripts/own_extraction.tcl: python3 make_case.py DIR
# Each layout holds part cells drawn as the kit's PCell leaves them (a TopMetal2
# turn that joins both pins, the IND marker and the size text) on TopMetal2 pads.
import os
import sys

import klayout.db as db

METAL, PIN, TEXT, MARKER, PCELL_TEXT = (134, 0), (134, 2), (134, 25), (27, 0), (63, 0)


def part(layout, name, half_gap, width, sizes):
    cell = layout.create_cell(name)
    metal, pin = layout.layer(*METAL), layout.layer(*PIN)
    left = db.DBox(-half_gap - width, -1, -half_gap, 1)
    right = db.DBox(half_gap, -1, half_gap + width, 1)
    for box, node in ((left, "x1"), (right, "x2")):
        cell.shapes(metal).insert(db.DBox(box.left, -1, box.right, 20))
        cell.shapes(pin).insert(box)
        cell.shapes(layout.layer(*TEXT)).insert(db.DText(node, db.DTrans(box.center().to_v())))
    cell.shapes(metal).insert(db.DBox(-half_gap - width, 15, half_gap + width, 20))
    cell.shapes(layout.layer(*MARKER)).insert(db.DBox(-half_gap - width - 2, 0, half_gap + width + 2, 22))
    if sizes:
        texts = layout.layer(*PCELL_TEXT)
        cell.shapes(texts).insert(db.DText("inductor2", db.DTrans(db.DVector(0, 10))))
        cell.shapes(texts).insert(db.DText(sizes, db.DTrans(db.DVector(0, 8))))
    return cell


def pad(layout, top, name, box):
    top.shapes(layout.layer(*METAL)).insert(box)
    if name:
        top.shapes(layout.layer(*TEXT)).insert(db.DText(name, db.DTrans(box.center().to_v())))


def case(variant):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    tp = part(layout, "bitra_tp", 1.0, 5.0, "  width=5.0\n  space=2.1\n  diameter=31.50\n  turns=1")
    tq = part(layout, "bitra_tq", 1.0, 6.0, "  width=6.0\n  space=2.0\n  diameter=40.00\n  turns=2")
    ts = part(layout, "bitra_ts", 1.0, 5.0, "")
    part(layout, "bitra_tr", 1.0, 5.0, "  width=5.0\n  space=2.1\n  diameter=20.00\n  turns=1")

    placement = {"swapped": db.DTrans(db.DTrans.M90), "turned": db.DTrans(db.DTrans.R270)}.get(variant, db.DTrans())
    top.insert(db.DCellInstArray(tp.cell_index(), placement))
    top.insert(db.DCellInstArray(tq.cell_index(), db.DTrans(db.DVector(60, 0))))
    top.insert(db.DCellInstArray(ts.cell_index(), db.DTrans(db.DVector(120, 0))))

    if variant == "turned":
        # Turned a quarter clockwise, pin p lies above pin n
        pad(layout, top, "a", db.DBox(-10, -20, 10, -2))
        pad(layout, top, "b", db.DBox(-10, 2, 10, 20))
    else:
        pad(layout, top, "a", db.DBox(-20, -20, -1, 0))
        below = db.DBox(1, -40, 20, -25) if variant == "nometal" else db.DBox(1, -20, 20, 0)
        pad(layout, top, "" if variant == "unlabelled" else "b", below)
    if variant == "onenet":
        pad(layout, top, "", db.DBox(-20, -30, 20, -19))
    pad(layout, top, "c", db.DBox(40, -20, 59, 0))
    pad(layout, top, "d", db.DBox(61, -20, 80, 0))
    pad(layout, top, "e", db.DBox(100, -20, 119, 0))
    pad(layout, top, "f", db.DBox(121, -20, 140, 0))
    pad(layout, top, "vss", db.DBox(160, -20, 180, 0))
    layout.write(os.path.join(folder, f"{variant}.gds"))


folder = sys.argv[1]
for variant in ("good", "swapped", "turned", "nometal", "onenet", "unlabelled"):
    case(variant)
with open(os.path.join(folder, "garbled.gds"), "w") as handle:
    handle.write("not a GDS stream\n")
