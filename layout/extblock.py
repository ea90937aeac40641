"""Add EXTBlock (111/0) over every rppd and rhigh, and nSD (7/0) over every rhigh,
which Magic's GDS output leaves out. They go into each resistor's own cell, where
Magic's extraction looks for them."""
import os
import sys
import klayout.db as db

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
dbu = layout.dbu
folder = os.path.dirname(os.path.abspath(path))

def region(cell, layer, datatype):
    index = layout.find_layer(layer, datatype)
    return db.Region() if index is None else db.Region(cell.shapes(index))

# Both resistors write the same layers to GDS, so rhigh is told by its body
# type in the cell's own .mag file beside the GDS
def is_rhigh(cell):
    mag = os.path.join(folder, cell.name + ".mag")
    if not os.path.exists(mag):
        return False
    with open(mag) as file:
        return "<< xpolyres >>" in file.read()

# 0.18 um beyond the poly (GatPoly and PolyRes), heads included (Rppd.d), and gaps under 0.31 um closed (EXTB.b)
grow = int(round(0.18 / dbu))
close = int(round(0.16 / dbu))
count = 0
high = 0
for cell in layout.each_cell():
    body = region(cell, 128, 0)
    if body.is_empty():
        continue
    resistors = (region(cell, 5, 0) + body).merged().interacting(body)
    block = resistors.sized(grow).merged().sized(close).sized(-close)
    cell.shapes(layout.layer(111, 0)).insert(block)
    count += 1
    # nSD on exactly the pSD of the cell, as the kit's rhigh PCell draws it
    if is_rhigh(cell):
        cell.shapes(layout.layer(7, 0)).insert(region(cell, 14, 0))
        high += 1

layout.write(path)
print(f"EXTBlock in {count} resistor cells, nSD in {high} of them")
