# npn13G2 from the kit's SG13_dev PCell as one flat cell, with its terminal boxes for Tcl
import pya

count = int(emitters)
library = pya.Library.library_by_name("SG13_dev", "sg13g2")
if library is None:
    raise RuntimeError("SG13_dev library not found; set KLAYOUT_PATH to the kit's klayout folder")

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell(cell)
device = layout.create_cell("npn13G2", "SG13_dev", {"Nx": count, "le": "0.9u", "we": "0.07u"})
if device is None:
    raise RuntimeError("npn13G2 PCell not created")
top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
top.flatten(True)

# terminal text on layer 63/0 marks the metal that carries it
text_layer = layout.layer(63, 0)
metal = {"metal1": layout.layer(8, 0), "metal2": layout.layer(10, 0)}
wanted = {"C": ("c", ["metal1"]), "B": ("b", ["metal1"]), "E": ("e", ["metal2", "metal1"])}
found = {}
for shape in top.shapes(text_layer).each():
    if not shape.is_text() or shape.text_string not in wanted:
        continue
    point = shape.text.trans.disp
    name, layers = wanted[shape.text_string]
    for layer in layers:
        hits = [s.bbox() for s in top.shapes(metal[layer]).each() if s.bbox().contains(point)]
        if hits:
            box = max(hits, key=lambda b: b.area()).to_dtype(layout.dbu)
            found[name] = (layer, box)
            break
if sorted(found) != ["b", "c", "e"]:
    raise RuntimeError("npn13G2 terminals not found: %s" % sorted(found))

layout.write(gds)
with open(pins, "w") as channel:
    for name in ("c", "b", "e"):
        layer, box = found[name]
        channel.write("%s {%s %.3f %.3f %.3f %.3f}\n" % (name, layer, box.left, box.bottom, box.right, box.top))
