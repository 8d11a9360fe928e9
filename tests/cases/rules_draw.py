import os

import klayout.db as db

LAYERS = {
    "activ": (1, 0),
    "psd": (14, 0),
    "nwell": (31, 0),
    "inductor": (27, 0),
    "metal1": (8, 0),
    "metal2": (10, 0),
    "metal3": (30, 0),
    "metal5": (67, 0),
    "topmetal2": (134, 0),
}


def draw(boxes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("rules_case")
    for layer, left, bottom, right, upper in boxes:
        top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(left, bottom, right, upper))
    layout.write(os.environ["CASE_GDS"])
