"""Add EXTBlock (111/0) over every rppd, which Magic's GDS output leaves out."""
import sys
import klayout.db as db

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
top = layout.top_cell()
dbu = layout.dbu

def region(layer, datatype):
    index = layout.find_layer(layer, datatype)
    return db.Region() if index is None else db.Region(top.begin_shapes_rec(index))

# Resistor poly: GatPoly touching the RES marker, heads included
poly = region(5, 0).merged()
body = region(128, 0)
resistors = poly.interacting(body)

# 0.18 um beyond the poly (Rppd.d), and gaps under 0.31 um closed (EXTB.b)
grow = int(round(0.18 / dbu))
close = int(round(0.16 / dbu))
block = resistors.sized(grow).merged().sized(close).sized(-close)

top.shapes(layout.layer(111, 0)).insert(block)
layout.write(path)
print(f"EXTBlock over {resistors.count()} resistors")
