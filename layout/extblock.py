"""Adds EXTBlock over every rppd that Magic wrote, because Magic leaves it out and LVS then sees no resistor."""

import sys

import klayout.db as db

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
psd = layout.layer(14, 0)
extblock = layout.layer(111, 0)
count = 0
for cell in layout.each_cell():
    if cell.name.startswith("rppd"):
        cell.shapes(extblock).insert(db.Region(cell.shapes(psd)).merged())
        count += 1
if count == 0:
    sys.exit(f"{path}: no rppd cell found")
layout.write(path)
print(f"EXTBlock added to {count} rppd cells")
