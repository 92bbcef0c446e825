# Add EXTBlock over rppd resistors
import sys

import klayout.db as db

POLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)

# Magic leaves out EXTBlock, which the kit's rules need around every rppd body and its heads
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
poly = db.Region(top.begin_shapes_rec(layout.layer(*POLY)))
body = db.Region(top.begin_shapes_rec(layout.layer(*POLYRES)))
block = (poly + body).merged().interacting(body).sized(180).sized(200).sized(-200)
top.shapes(layout.layer(*EXTBLOCK)).insert(block)
layout.write(sys.argv[2])
print(f"extblock: {block.count()} EXTBlock shapes over {body.count()} resistor bodies")
