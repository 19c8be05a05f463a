# ------------------------------------------------------------------------------
# extblock.py    EXTBlock and nSD over the poly resistors of a Magic GDS
# ------------------------------------------------------------------------------
# Magic writes rppd and rhigh without EXTBlock (111/0), and rhigh also without
# nSD (7/0). EXTBlock covers the whole body of each resistor, heads included,
# by 0.18 um, as the kit's cells draw it, and an rhigh gets nSD over the same
# area, identical to its pSD (Rhi.b). Magic writes both resistors with the
# same layers, so an rhigh is told by its cell name (rhigh_*).
# Run as: klayout -b -r layout/extblock.py -rd gds=build/layout/core.gds

import pya

layout = pya.Layout()
layout.read(gds)
poly = layout.layer(5, 0)
polyres = layout.layer(128, 0)
extblock = layout.layer(111, 0)
nsd = layout.layer(7, 0)

# In the resistor's own cell, so that a reader of the cell sees a device
for cell in layout.each_cell():
    marker = pya.Region(cell.shapes(polyres))
    if marker.is_empty():
        continue
    body = (pya.Region(cell.shapes(poly)) + marker).merged().interacting(marker)
    cover = body.sized(int(round(0.18 / layout.dbu))).merged()
    cell.shapes(extblock).insert(cover)
    if cell.name.startswith("rhigh"):
        cell.shapes(nsd).insert(cover)

layout.write(gds)
