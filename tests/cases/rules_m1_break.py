# metal1 line 0.5 um wide with narrow lines 0.20 um and 0.21 um beside it over runs of 2 and 3 um
from rules_draw import draw

draw([
    ("metal1", 0, 0, 0.5, 5),
    ("metal1", 0.7, 1, 0.86, 3),
    ("metal1", -0.37, 1, -0.21, 4),
])
