# Add the layers that Magic leaves out of its poly resistors: EXTBlock (111/0)
# over rppd and rhigh, and nSD (7/0) over rhigh, both where the kit's PCell draws them.
import pya

layout = pya.Layout()
layout.read(source)
psd = layout.layer(14, 0)
salblock = layout.layer(28, 0)
extblock = layout.layer(111, 0)
nsd = layout.layer(7, 0)

fixed = 0
for cell in layout.each_cell():
    kind = cell.name.split("_")[0]
    if kind not in ("rppd", "rhigh"):
        continue
    implant = pya.Region(cell.shapes(psd))
    block = (implant + pya.Region(cell.shapes(salblock))).merged()
    cell.shapes(extblock).insert(block)
    if kind == "rhigh":
        cell.shapes(nsd).insert(implant.merged())
    fixed += 1

layout.write(target)
print("gds_fix: %d resistor cells" % fixed)
