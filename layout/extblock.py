# EXTBlock over rppd resistors
#
# Magic writes rppd without its EXTBlock layer, which the kit's DRC deck
# requires. The block is the resistor's own pSD area, which already
# encloses the poly by 0.18 um.

import sys

import klayout.db as db

PSD = (14, 0)
RESISTOR = (128, 0)
EXTBLOCK = (111, 0)

source, target = sys.argv[1], sys.argv[2]
layout = db.Layout()
layout.read(source)
psd = layout.layer(*PSD)
resistor = layout.layer(*RESISTOR)
extblock = layout.layer(*EXTBLOCK)

added = 0
for cell in layout.each_cell():
    bodies = db.Region(cell.shapes(resistor))
    if bodies.is_empty():
        continue
    blocks = db.Region(cell.shapes(psd)).interacting(bodies)
    cell.shapes(extblock).insert(blocks)
    added += blocks.count()

layout.write(target)
print(f"extblock: {added} EXTBlock shapes added, {target} written")
