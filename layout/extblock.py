"""Add EXTBlock (111/0) to every rppd cell of a GDS written by Magic, which leaves it out."""
import sys

import klayout.db as db

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
nm = lambda um: int(round(um / layout.dbu))
poly_layer, body_layer, block_layer = (layout.layer(*spec) for spec in ((5, 0), (128, 0), (111, 0)))

# Each resistor cell gets its own block, because Magic reads layers cell by cell.
# The kit's rule: the resistor's poly grown by 0.18 um, with gaps under 0.31 um closed.
count = 0
for cell in layout.each_cell():
    body = db.Region(cell.shapes(body_layer))
    if body.is_empty():
        continue
    poly = db.Region(cell.shapes(poly_layer)) + body
    block = poly.merged().interacting(body).sized(nm(0.18)).sized(nm(0.155)).sized(-nm(0.155))
    cell.shapes(block_layer).insert(block)
    count += 1
layout.write(path)
print(f"extblock: {count} resistor cells in {path}")
