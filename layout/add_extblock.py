# Add the EXTBlock (111/0) that Magic leaves out of its GDS around poly resistors.
# Run as: klayout -b -r layout/add_extblock.py -rd gds=build/gds/CELL.gds
#
# Every GatPoly shape that touches PolyRes is a resistor strip with its heads. EXTBlock
# encloses each strip by 0.18 um (Rppd.d), and strips closer than 0.31 um after that are
# merged into one shape (EXTB.b), as the kit's PCells draw it. The file is rewritten in place.

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
ENCLOSURE = 0.18
MIN_SPACE = 0.31

layout = db.Layout()
layout.read(gds)
dbu = layout.dbu
gatpoly = layout.layer(*GATPOLY)
polyres = layout.layer(*POLYRES)
extblock = layout.layer(*EXTBLOCK)

added = 0
for cell in layout.each_cell():
    strips = db.Region(cell.shapes(gatpoly)) + db.Region(cell.shapes(polyres))
    strips.merge()
    strips = strips.interacting(db.Region(cell.shapes(polyres)))
    if strips.is_empty():
        continue

    # grow by the enclosure plus half the minimum space, then shrink back the half space
    half = round(MIN_SPACE / 2 / dbu)
    block = strips.sized(round(ENCLOSURE / dbu) + half).sized(-half)
    block = (block + db.Region(cell.shapes(extblock))).merged()
    cell.shapes(extblock).clear()
    cell.shapes(extblock).insert(block)
    added += block.count()

layout.write(gds)
print(f"add_extblock: {added} EXTBlock shapes in {gds}")
