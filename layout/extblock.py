# ----------------------------------------------------------------------------
# extblock.py    Adds EXTBlock and nSD over the poly resistors of a GDS
# ----------------------------------------------------------------------------

# Magic writes rppd and rhigh without EXTBlock (111/0), so neither the DRC
# deck nor the LVS extraction sees a resistor. The block covers the PolyRes
# body and its poly heads with 0.18 um to spare, as Magic's own output rule
# intends. rhigh also lacks nSD (7/0), which the kit's PCell draws over the
# same area as pSD.
# Run as: klayout -zz -r extblock.py -rd source=IN.gds -rd target=OUT.gds

import pya

layout = pya.Layout()
layout.read(source)
polyres = layout.layer(128, 0)
poly = layout.layer(5, 0)
extblock = layout.layer(111, 0)
psd = layout.layer(14, 0)
nsd = layout.layer(7, 0)

count = 0
for cell in layout.each_cell():
    bodies = pya.Region(cell.shapes(polyres))
    if bodies.is_empty():
        continue
    heads = pya.Region(cell.shapes(poly)).interacting(bodies)
    cell.shapes(extblock).insert((bodies + heads).merged().sized(180))
    if cell.name.startswith("rhigh"):
        cell.shapes(nsd).insert(pya.Region(cell.shapes(psd)).merged())
    count += 1

layout.write(target)
print(f"EXTBlock added in {count} resistor cells")
