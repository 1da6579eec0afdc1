# rppd extraction block

import sys

import klayout.db as db

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
psd = layout.layer(14, 0)
block = layout.layer(111, 0)

# Cover each rppd body and its heads with EXTBlock, where the kit's PCell draws it
count = 0
for cell in layout.each_cell():
    if not cell.name.startswith("rppd"):
        continue
    region = db.Region(cell.shapes(psd))
    cell.shapes(block).insert(region)
    count += 1
layout.write(path)
print(f"extblock: {count} rppd cells in {path}")
