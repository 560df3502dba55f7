# Two flat copies of a layout for scripts/own_extraction.tcl, one without its
# drawn parts and one in which each part keeps only its pins p and n
# python3 own_extraction.py gds=IN top=CELL parts="CELL ..." rest=REST.gds rest_top=CELL
#     abstract=PINS.gds record=PARTS.txt
import re
import sys

import klayout.db as db

# Pin layers of the parts and the metal that each pin lands on
PIN_LAYERS = {(134, 2): (134, 0), (126, 2): (126, 0)}
TEXT_DATATYPE = 25
# The kit's PCell writes its kind and sizes as text on this layer
PCELL_TEXT = (63, 0)
PCELL_SIZES = {"width": "w", "space": "s", "diameter": "d", "turns": "nr_r"}


def fail(message):
    print(f"own_extraction.py: {message}")
    sys.exit(1)


def part_pins(layout, cell):
    pins = []
    for (number, datatype), metal in PIN_LAYERS.items():
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        for shape in cell.begin_shapes_rec(index).each():
            if shape.shape().is_text():
                continue
            box = shape.shape().bbox().transformed(shape.trans())
            pins.append((box, (number, datatype), metal))
    if len(pins) != 2:
        fail(f"part cell {cell.name} has {len(pins)} pin shapes, not 2")

    # The same order as layout/inductors.py, which gives the first pin the
    # instance's first node: bottom edge, then left edge
    pins.sort(key=lambda pin: (pin[0].bottom, pin[0].left))
    return pins


def part_sizes(layout, cell):
    index = layout.find_layer(*PCELL_TEXT)
    texts = []
    if index is not None:
        texts = [shape.shape().text_string for shape in cell.begin_shapes_rec(index).each() if shape.shape().is_text()]
    if "inductor2" not in (text.strip() for text in texts):
        fail(f"part cell {cell.name} holds no inductor2 PCell (no inductor2 text on "
             f"{PCELL_TEXT[0]}/{PCELL_TEXT[1]}), so it cannot be written as the kit's inductor2")
    sizes = {}
    for text in texts:
        for key, value in re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+)", text):
            if key in PCELL_SIZES:
                sizes[PCELL_SIZES[key]] = float(value)
    missing = [key for key in PCELL_SIZES if PCELL_SIZES[key] not in sizes]
    if missing:
        fail(f"part cell {cell.name} gives no {' '.join(missing)} in its inductor2 text")
    return sizes


def placements(layout, cell, trans, parts, found):
    for instance in cell.each_inst():
        child = instance.cell_index
        for member in instance.cell_inst.each_cplx_trans():
            total = trans * member
            if child in parts:
                found.setdefault(child, []).append(total)
            else:
                placements(layout, layout.cell(child), total, parts, found)


def main(gds, top, parts, rest, rest_top, abstract, record):
    layout = db.Layout()
    try:
        layout.read(gds)
    except Exception as problem:
        fail(f"cannot read {gds}: {problem}")
    top_cell = layout.cell(top)
    if top_cell is None:
        fail(f"{gds} holds no cell {top}")

    names = parts.split()
    if not names:
        fail("no part cells are named")
    indexes = {}
    for name in names:
        cell = layout.cell(name)
        if cell is None:
            fail(f"{gds} holds no part cell {name}")
        if cell.cell_index() == top_cell.cell_index():
            fail(f"part cell {name} is the top cell")
        indexes[cell.cell_index()] = name

    pins = {index: part_pins(layout, layout.cell(index)) for index in indexes}
    sizes = {index: part_sizes(layout, layout.cell(index)) for index in indexes}
    found = {}
    placements(layout, top_cell, db.ICplxTrans(), set(indexes), found)
    for index, name in indexes.items():
        if index not in found:
            fail(f"part cell {name} is not placed under {top}")

    # Everything but the parts, flat in the top cell. Labels of the children
    # are dropped first, because the kit's cells repeat theirs (C1, C2) and
    # Magic would join every net that carries the same name.
    for index in indexes:
        layout.delete_cell(index)
    for cell in layout.each_cell():
        if cell.cell_index() != top_cell.cell_index():
            for layer in layout.layer_indexes():
                texts = [shape for shape in cell.shapes(layer).each() if shape.is_text()]
                for shape in texts:
                    cell.shapes(layer).erase(shape)
    top_cell.flatten(-1, True)

    # Each pin must land on metal of its own layer
    metals = {}
    for metal in set(PIN_LAYERS.values()):
        layer = layout.find_layer(*metal)
        region = db.Region(top_cell.shapes(layer)) if layer is not None else db.Region()
        metals[metal] = region.merged()
    lines = ["# part CELL w_um s_um d_um turns", "# place CELL x_um y_um angle mirror"]
    for index, name in indexes.items():
        size = sizes[index]
        lines.append(f"part {name} {size['w']:g} {size['s']:g} {size['d']:g} {size['nr_r']:g}")
        for trans in found[index]:
            for pin, (box, _, metal) in zip(("p", "n"), pins[index]):
                placed = db.Region(db.Polygon(box).transformed(trans))
                if metals[metal].interacting(placed).is_empty():
                    centre = placed.bbox().center()
                    fail(f"pin {pin} of {name} at ({centre.x * layout.dbu:.3f}, {centre.y * layout.dbu:.3f}) "
                         f"touches no {metal[0]}/{metal[1]} metal")
            lines.append(f"place {name} {trans.disp.x * layout.dbu:.3f} {trans.disp.y * layout.dbu:.3f} "
                         f"{trans.angle:g} {int(trans.is_mirror())}")

    # The rest alone, under a name of its own
    top_cell.name = rest_top
    layout.write(rest)
    top_cell.name = top

    # Pin cells, placed where the parts were
    for index, name in indexes.items():
        cell = layout.create_cell(name)
        for pin, (box, pin_layer, metal) in zip(("p", "n"), pins[index]):
            cell.shapes(layout.layer(*metal)).insert(box)
            cell.shapes(layout.layer(*pin_layer)).insert(box)
            text = layout.layer(pin_layer[0], TEXT_DATATYPE)
            cell.shapes(text).insert(db.Text(pin, db.Trans(box.center().to_v())))
        for trans in found[index]:
            top_cell.insert(db.CellInstArray(cell.cell_index(), trans))
    layout.write(abstract)

    with open(record, "w") as handle:
        handle.write("\n".join(lines) + "\n")


KEYS = ("gds", "top", "parts", "rest", "rest_top", "abstract", "record")
arguments = dict(word.split("=", 1) for word in sys.argv[1:] if "=" in word)
if sorted(arguments) != sorted(KEYS) or len(arguments) != len(sys.argv) - 1:
    fail(f"give exactly {' '.join(key + '=' for key in KEYS)}")
main(**arguments)
