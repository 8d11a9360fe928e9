# topmetal2 line 6 um wide with a 2 um line 4 um beside it over a 55 um run
from rules_draw import draw

draw([
    ("topmetal2", 0, 0, 6, 60),
    ("topmetal2", 10, 2, 12, 57),
])
