# ------------------------------------------------------------------------------
# extblock.py    EXTBlock over the rppd resistors of a Magic GDS
# ------------------------------------------------------------------------------
# Magic writes rppd without EXTBlock (111/0). The block covers the whole body
# of each resistor, heads included, by 0.18 um, as the kit's cell draws it.
# Run as: klayout -b -r layout/extblock.py -rd gds=build/layout/core.gds

import pya

layout = pya.Layout()
layout.read(gds)
poly = layout.layer(5, 0)
polyres = layout.layer(128, 0)
extblock = layout.layer(111, 0)

# In the resistor's own cell, so that a reader of the cell sees a device
for cell in layout.each_cell():
    marker = pya.Region(cell.shapes(polyres))
    if marker.is_empty():
        continue
    body = (pya.Region(cell.shapes(poly)) + marker).merged().interacting(marker)
    cell.shapes(extblock).insert(body.sized(int(round(0.18 / layout.dbu))).merged())

layout.write(gds)
