"""Add EXTBlock (111/0) over every rppd of a Magic-written GDS, in place.

Magic leaves EXTBlock out of the rppd it writes, and without it the kit's decks see plain poly.
We draw it 0.18 um around the resistor's poly (Rppd.d), heads included. The pSD is no guide,
because it merges with the substrate ring's.
"""
import sys

import klayout.db as db

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
top = layout.top_cell()

marker = db.Region(top.begin_shapes_rec(layout.layer(128, 0)))
poly = db.Region(top.begin_shapes_rec(layout.layer(5, 0)))
block = (poly + marker).merged().interacting(marker).sized(180).merged()

top.shapes(layout.layer(111, 0)).insert(block)
layout.write(path)
print(f"{path}: EXTBlock in {block.count()} pieces")
