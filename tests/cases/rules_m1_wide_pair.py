# two metal1 lines 0.5 um wide and 0.20 um apart over a 5 um run
from rules_draw import draw

draw([
    ("metal1", 0, 0, 0.5, 5),
    ("metal1", 0.7, 0, 1.2, 5),
])
