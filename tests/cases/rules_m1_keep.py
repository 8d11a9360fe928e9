# metal1 narrow lines 0.23 um beside a 0.5 um line, 0.19 um beside a 0.3 um line, and 0.19 um over a 1 um run
from rules_draw import draw

draw([
    ("metal1", 0, 0, 0.5, 5),
    ("metal1", 0.73, 0.5, 0.89, 4.5),
    ("metal1", 10, 0, 10.3, 5),
    ("metal1", 10.49, 0.5, 10.65, 4.5),
    ("metal1", 20, 0, 20.5, 5),
    ("metal1", 20.69, 2, 20.85, 3),
])
