"""Add EXTBlock (111/0) over every rppd, which Magic's GDS output leaves out.
It goes into each resistor's own cell, where Magic's extraction looks for it."""
import sys
import klayout.db as db

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
dbu = layout.dbu

def region(cell, layer, datatype):
    index = layout.find_layer(layer, datatype)
    return db.Region() if index is None else db.Region(cell.shapes(index))

# 0.18 um beyond the poly (GatPoly and PolyRes), heads included (Rppd.d), and gaps under 0.31 um closed (EXTB.b)
grow = int(round(0.18 / dbu))
close = int(round(0.16 / dbu))
count = 0
for cell in layout.each_cell():
    body = region(cell, 128, 0)
    if body.is_empty():
        continue
    resistors = (region(cell, 5, 0) + body).merged().interacting(body)
    block = resistors.sized(grow).merged().sized(close).sized(-close)
    cell.shapes(layout.layer(111, 0)).insert(block)
    count += 1

layout.write(path)
print(f"EXTBlock in {count} resistor cells")
