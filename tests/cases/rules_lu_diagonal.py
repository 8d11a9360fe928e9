# n+ squares diagonal from two tie corners, one from 20.5 um on and one up to 19.4 um
from rules_draw import draw

draw([
    ("activ", 0, 0, 1, 1),
    ("psd", 0, 0, 1, 1),
    ("activ", 15.5, 15.5, 16.5, 16.5),
    ("activ", -13.7, 13.7, -12.7, 14.7),
])
