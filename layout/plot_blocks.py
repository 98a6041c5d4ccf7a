"""Draws the drawn blocks side by side into one PNG: plot_blocks.py LYP PNG WIDTH GDS:CELL ..."""

import sys

import klayout.db as db

from plot_layout import draw

properties, png, width = sys.argv[1], sys.argv[2], int(sys.argv[3])
blocks = [argument.split(":") for argument in sys.argv[4:]]

# Each block is copied into one layout beside the last, 20 um apart, bottoms
# aligned. copy_tree renames the kit's generated cells, which share names
# from block to block.
combined = db.Layout()
combined.dbu = 0.001
top = combined.create_cell("wq_blocks")
x = 0.0
for path, name in blocks:
    source = db.Layout()
    source.read(path)
    cell = source.cell(name)
    if cell is None:
        sys.exit(f"{path} has no cell {name}")
    target = combined.create_cell(name)
    target.copy_tree(cell)
    box = target.dbbox()
    top.insert(db.DCellInstArray(target.cell_index(), db.DTrans(x - box.left, -box.bottom)))
    x += box.width() + 20.0

path = blocks[0][0].rsplit("/", 1)[0] + "/wq_blocks.gds"
combined.write(path)

draw(path, properties, png, width, texts=False)
