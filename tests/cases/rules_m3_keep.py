# metal3 narrow lines 0.25 um beside a 0.5 um line and 0.22 um beside a 0.39 um line
from rules_draw import draw

draw([
    ("metal3", 0, 0, 0.5, 5),
    ("metal3", 0.75, 0.5, 0.95, 4.5),
    ("metal3", 10, 0, 10.39, 5),
    ("metal3", 10.61, 0.5, 10.81, 4.5),
])
