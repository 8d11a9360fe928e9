import sys

import klayout.db as db

# Magic writes rppd and rhigh without EXTBlock and rhigh without nSD, so both
# are added here over each resistor cell's pSD, as the kit's PCells draw them
PSD = (14, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)

source, target = sys.argv[1:3]
layout = db.Layout()
layout.read(source)
psd, nsd, extblock = (layout.layer(*layer) for layer in (PSD, NSD, EXTBLOCK))
for cell in layout.each_cell():
    kind = cell.name.split("_")[0]
    if kind not in ("rppd", "rhigh"):
        continue
    implant = db.Region(cell.shapes(psd))
    if implant.is_empty():
        sys.exit(f"finish_gds: resistor cell {cell.name} has no pSD")
    cell.shapes(extblock).insert(implant)
    if kind == "rhigh":
        cell.shapes(nsd).insert(implant)
layout.write(target)
