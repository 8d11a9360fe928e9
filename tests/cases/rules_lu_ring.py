# substrate tie ring 50 um square with n+ at its centre and n+ 2 um inside its edge
from rules_draw import draw

ring = [(0, 0, 50, 1), (0, 49, 50, 50), (0, 0, 1, 50), (49, 0, 50, 50)]
draw([("activ", *side) for side in ring] + [("psd", *side) for side in ring] + [
    ("activ", 24, 24, 26, 26),
    ("activ", 20, 3, 21, 4),
])
