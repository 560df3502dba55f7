# Floor plan GDS from the shapes that scripts/floorplan.tcl writes: every part
# as its own PCell cell, the block outlines, the vss plane and the terminals
import os
import sys

import pya

OUTLINE = (189, 0)
PLANE = (8, 0)
ROUTE = (126, 0)
TEXT = (63, 0)


def fail(message):
    print(f"floorplan.py: {message}")
    sys.exit(1)


def um(value):
    return int(round(float(value) * 1000))


def polygon(values):
    points = [pya.Point(um(values[i]), um(values[i + 1])) for i in range(0, len(values), 2)]
    return pya.Polygon(points)


def box(values):
    return pya.Box(um(values[0]), um(values[1]), um(values[2]), um(values[3]))


layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("bitra_floorplan")
outline = layout.layer(*OUTLINE)
plane_layer = layout.layer(*PLANE)
route_layer = layout.layer(*ROUTE)
text = layout.layer(*TEXT)

macro = None
cuts = pya.Region()
core = pya.Region()
with open(shapes) as handle:
    for number, line in enumerate(handle, 1):
        words = line.split()
        if not words:
            continue
        kind = words[0]
        if kind == "macro":
            macro = box(words[1:5])
            top.shapes(outline).insert(macro)
        elif kind == "block":
            name, shape = words[1], box(words[2:6])
            if name == "core":
                core.insert(shape)
            top.shapes(outline).insert(shape)
            centre = shape.center()
            top.shapes(text).insert(pya.Text(name, pya.Trans(centre.x, centre.y)))
            cuts.insert(shape)
        elif kind == "part":
            name, gds, cell_name, rotation, x, y = words[1:7]
            if not os.path.exists(gds):
                fail(f"{gds} of part {name} does not exist")
            source = pya.Layout()
            source.read(gds)
            cell = source.cell(cell_name)
            if cell is None:
                fail(f"{gds} holds no cell {cell_name}")
            target = layout.create_cell(cell_name)
            target.copy_tree(cell)
            trans = pya.Trans(int(round(float(rotation))) // 90, False, um(x), um(y))
            top.insert(pya.CellInstArray(target.cell_index(), trans))
            top.shapes(text).insert(pya.Text(name, trans))
        elif kind == "marker":
            cuts.insert(polygon(words[2:]))
        elif kind == "terminal":
            top.shapes(text).insert(pya.Text(words[1], pya.Trans(um(words[2]), um(words[3]))))
        elif kind == "route":
            half = float(words[2]) / 2
            x1, y1, x2, y2 = (float(value) for value in words[3:7])
            # The route turns where the core lies, as the redrawn core will run it
            corner = pya.DPoint(x1, y2)
            if not core.interacting(pya.Region(pya.Box(um(x1) - 1, um(y2) - 1, um(x1) + 1, um(y2) + 1))):
                corner = pya.DPoint(x2, y1)
            path = pya.DPath([pya.DPoint(x1, y1), corner, pya.DPoint(x2, y2)], 2 * half)
            top.shapes(route_layer).insert(path.to_itype(layout.dbu))
        else:
            fail(f"{shapes} line {number}: unknown shape {kind}")

if macro is None:
    fail(f"{shapes} holds no macro outline")

# The plane fills the macro around the markers and the blocks; the core and
# the blocks carry their own
plane = pya.Region(macro) - cuts
top.shapes(plane_layer).insert(plane)
layout.write(gds_out)
print(f"floorplan.py: {gds_out}")
