# Resistor layers that Magic leaves out of the GDS, then the core's size and MIM area
import sys
import klayout.db as db

path = sys.argv[1]
layout = db.Layout()
layout.read(path)

# EXTBlock on rppd and rhigh, nSD on rhigh. Each resistor cell's pSD is cut back
# to 0.2 um around the resistor poly, because the OTA's rppd has a guard ring
# inside its pSD and a plain copy fails Rppd.c.
grow = int(round(0.2 / layout.dbu))
for cell in layout.each_cell():
    if cell.name.startswith("rppd"):
        added = [(111, 0)]
    elif cell.name.startswith("rhigh"):
        added = [(111, 0), (7, 0)]
    else:
        continue
    shapes = lambda layer: db.Region(cell.shapes(layout.layer(*layer)))
    body = (shapes((5, 0)) + shapes((128, 0))).merged().interacting(shapes((128, 0)))
    block = shapes((14, 0)) & body.sized(grow)
    for layer in added:
        cell.shapes(layout.layer(*layer)).insert(block)
layout.write(path)

top = layout.cell("preamp_core")
if top is None:
    sys.exit(f"{path}: no cell preamp_core")
box = top.dbbox()
mim = db.Region(top.begin_shapes_rec(layout.layer(36, 0))).merged().area() * layout.dbu ** 2
print(f"preamp_core {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2, MIM {mim:.0f} um2")
