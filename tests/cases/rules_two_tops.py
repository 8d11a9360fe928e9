# two top cells, each with one metal1 line
import os

import klayout.db as db

layout = db.Layout()
layout.dbu = 0.001
for index, name in enumerate(("rules_first", "rules_second")):
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(8, 0)).insert(db.DBox(index * 10, 0, index * 10 + 0.5, 5))
layout.write(os.environ["CASE_GDS"])
