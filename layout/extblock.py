# Adds EXTBlock (111/0) over each rppd body of the GDS that Magic wrote, which
# Magic leaves out, so that the kit's decks and Magic's own extraction find
# the resistors: python layout/extblock.py GDS
import sys

import klayout.db as db

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
polyres = layout.find_layer(128, 0)
if polyres is None:
    sys.exit(f"{path}: no rppd body (128/0) found")
extblock = layout.layer(111, 0)
for cell in layout.each_cell():
    bodies = db.Region(cell.shapes(polyres))
    if not bodies.is_empty():
        cell.shapes(extblock).insert(bodies.sized(180).merged())
layout.write(path)
