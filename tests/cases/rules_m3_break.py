# metal3 narrow lines 0.22 um beside a 0.5 um line and beside a 0.4 um line
from rules_draw import draw

draw([
    ("metal3", 0, 0, 0.5, 5),
    ("metal3", 0.72, 1, 0.92, 3),
    ("metal3", 10, 0, 10.4, 5),
    ("metal3", 10.62, 1, 10.82, 4),
])
