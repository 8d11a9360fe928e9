# metal2 narrow lines 0.65 um beside a 10.5 um line and 0.5 um beside a 10 um line, metal5 0.5 um over a 10 um run
from rules_draw import draw

draw([
    ("metal2", 0, 0, 10.5, 20),
    ("metal2", 11.15, 4, 11.45, 16),
    ("metal2", 30, 0, 40, 20),
    ("metal2", 40.5, 4, 40.8, 16),
    ("metal5", 60, 0, 70.5, 20),
    ("metal5", 71, 5, 71.3, 15),
])
