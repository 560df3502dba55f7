# Drawn inductors from the kit's inductor2 PCell, one cell a part, with the
# shapes that scripts/inductor_em.py meshes
import json
import os
import sys

import pya

from sg13g2_pycell_lib.ihp.utility_functions import inductor_minD

library = pya.Library.library_by_name("SG13_dev", "sg13g2")
if library is None:
    print("inductors.py: SG13_dev library not found; set KLAYOUT_PATH to the kit's klayout folder")
    sys.exit(1)

LAYERS = {"topmetal2": (134, 0), "topmetal1": (126, 0), "topvia2": (133, 0), "ind": (27, 0)}
PIN_LAYERS = {"topmetal2": (134, 2), "topmetal1": (126, 2)}


COLUMNS = 11


def read_table(path):
    parts = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split("#")[0].split()
            if not words:
                continue
            if len(words) != COLUMNS:
                print(f"{path} line {number}: expected {COLUMNS} columns, found {len(words)}")
                sys.exit(1)
            name, instance, first, second, target, kind, w, s, d, turns, lead = words
            if kind not in ("pcell", "strip"):
                print(f"{path} line {number}: kind {kind} is neither pcell nor strip")
                sys.exit(1)
            try:
                part = {"name": name, "instance": instance, "nodes": [first, second], "kind": kind,
                        "target_ph": float(target), "w": float(w), "d": float(d), "lead": float(lead)}
                if kind == "pcell":
                    part.update(s=float(s), turns=int(turns))
                else:
                    part.update(s=0.0, turns=0)
            except ValueError:
                print(f"{path} line {number}: a size is not a number")
                sys.exit(1)
            parts.append(part)
    return parts


def polygons(region):
    shapes = []
    for polygon in region.each():
        if polygon.holes():
            print("inductors.py: a polygon with holes cannot be meshed as drawn")
            sys.exit(1)
        shapes.append([[point.x / 1000.0, point.y / 1000.0] for point in polygon.each_point_hull()])
    return shapes


def pcell(layout, top, part):
    # The PCell quietly widens a diameter below its minimum, so the table
    # would name a part that is not the one drawn
    minimum = inductor_minD(part["w"], part["s"], part["turns"], 0.01)
    if part["d"] < minimum - 1e-6:
        print(f"inductors.py: {part['name']} asks d = {part['d']} um, below the PCell's {minimum:.2f} um "
              f"at w = {part['w']} um and {part['turns']} turns")
        sys.exit(1)
    device = layout.create_cell("inductor2", "SG13_dev", {
        "w": f"{part['w']}u", "s": f"{part['s']}u", "d": f"{part['d']}u", "nr_r": part["turns"]})
    if device is None:
        print(f"inductors.py: inductor2 PCell not created for {part['name']}")
        sys.exit(1)
    top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
    top.flatten(True)
    if part["lead"] > 0:
        extend(layout, top, part["lead"])


def extend(layout, top, length):
    """Carries both pins down a paired lead of the given length, outside the marker."""
    metal = layout.layer(*LAYERS["topmetal2"])
    pin_layer = layout.layer(*PIN_LAYERS["topmetal2"])
    boxes = [shape.bbox() for shape in top.shapes(pin_layer).each()]
    if len(boxes) != 2:
        print(f"inductors.py: {top.name} has {len(boxes)} TopMetal2 pins, so no lead can be drawn")
        sys.exit(1)
    step = int(round(length * 1000))
    top.shapes(pin_layer).clear()
    for box in boxes:
        top.shapes(metal).insert(pya.Box(box.left, box.bottom - step, box.right, box.top))
        top.shapes(pin_layer).insert(box.moved(0, -step))


def strip(layout, top, part):
    """A straight TopMetal2 strip over the vss plane, pins across both ends."""
    half = int(round(part["w"] * 500))
    length = int(round(part["d"] * 1000))
    metal = layout.layer(*LAYERS["topmetal2"])
    pin_layer = layout.layer(*PIN_LAYERS["topmetal2"])
    top.shapes(metal).insert(pya.Box(-half, -1000, half, length + 1000))
    for bottom in (-1000, length - 1000):
        top.shapes(pin_layer).insert(pya.Box(-half, bottom, half, bottom + 2000))


def draw(part, folder):
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell(f"bitra_{part['name']}")
    if part["kind"] == "pcell":
        pcell(layout, top, part)
    else:
        strip(layout, top, part)

    # Pins LA and LB carry the instance's first and second node
    pins = []
    for layer, (number, datatype) in PIN_LAYERS.items():
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            box = shape.bbox()
            pins.append({"layer": layer, "box": [box.left / 1000.0, box.bottom / 1000.0,
                                                 box.right / 1000.0, box.top / 1000.0]})
    # A strip's pins are ordered along it, and its far pin faces up
    pins.sort(key=lambda pin: (pin["box"][1], pin["box"][0]))
    if part["kind"] == "strip" and len(pins) == 2:
        pins[1]["side"] = "top"
    if len(pins) != 2:
        print(f"inductors.py: {part['name']} has {len(pins)} pin shapes, not 2")
        sys.exit(1)
    for pin, node in zip(pins, part["nodes"]):
        left, bottom, right, top_edge = pin["box"]
        pin["node"] = node
        text = layout.layer(PIN_LAYERS[pin["layer"]][0], 25)
        label = pya.DText(node, pya.DTrans(pya.DVector((left + right) / 2, (bottom + top_edge) / 2)))
        top.shapes(text).insert(label)

    shapes = {}
    for layer, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        region = pya.Region(top.shapes(index)) if index is not None else pya.Region()
        region.merge()
        if layer == "topvia2":
            # Each via array is meshed as one block
            region = region.sized(1000).merged().sized(-1000)
            shapes[layer] = [[[box.left / 1000.0, box.bottom / 1000.0], [box.right / 1000.0, box.bottom / 1000.0],
                              [box.right / 1000.0, box.top / 1000.0], [box.left / 1000.0, box.top / 1000.0]]
                             for box in (polygon.bbox() for polygon in region.each())]
        else:
            shapes[layer] = polygons(region)
    if not shapes["topmetal2"] or bool(shapes["ind"]) != (part["kind"] == "pcell"):
        print(f"inductors.py: {part['name']} drew no TopMetal2, or an IND marker that its kind does not have")
        sys.exit(1)

    gds = os.path.join(folder, f"{part['name']}.gds")
    layout.write(gds)
    box = top.bbox()
    record = dict(part, cell=top.name, pins=pins, shapes=shapes,
                  bbox=[box.left / 1000.0, box.bottom / 1000.0, box.right / 1000.0, box.top / 1000.0])
    with open(os.path.join(folder, f"{part['name']}.json"), "w") as handle:
        json.dump(record, handle, indent=1)
    print(f"inductors.py: {part['name']} {top.name} {box.width() / 1000.0:.2f} x {box.height() / 1000.0:.2f} um")


os.makedirs(folder, exist_ok=True)
wanted = only.split() if "only" in globals() and only else None
for part in read_table(table):
    if wanted is None or part["name"] in wanted:
        draw(part, folder)
