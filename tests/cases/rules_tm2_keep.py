# topmetal2 2 um lines 5.2 um beside a 6 um line, 4 um over a 45 um run, 4 um beside a 5 um line and beside an inductor
from rules_draw import draw

draw([
    ("topmetal2", 0, 0, 6, 60),
    ("topmetal2", 11.2, 2, 13.2, 57),
    ("topmetal2", 30, 0, 36, 60),
    ("topmetal2", 40, 5, 42, 50),
    ("topmetal2", 60, 0, 65, 60),
    ("topmetal2", 69, 2, 71, 57),
    ("topmetal2", 100, 0, 106, 60),
    ("inductor", 100, 0, 106, 60),
    ("topmetal2", 110, 2, 112, 57),
])
