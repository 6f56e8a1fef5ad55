# ==========================================================================
# extblock.py  Implant block over the rppd resistors of a GDS
# ==========================================================================

import pya

layout = pya.Layout()
layout.read(gds)
top = layout.top_cell()
block = layout.layer(111, 0)

with open(areas) as handle:
    for line in handle:
        x1, y1, x2, y2 = (float(value) for value in line.split())
        top.shapes(block).insert(pya.DBox(x1, y1, x2, y2))

layout.write(gds)
