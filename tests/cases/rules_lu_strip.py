# n+ strip running from 9 um to 39 um beside a substrate tie
from rules_draw import draw

draw([
    ("activ", 0, 0, 1, 10),
    ("psd", 0, 0, 1, 10),
    ("activ", 10, 4, 40, 5),
])
