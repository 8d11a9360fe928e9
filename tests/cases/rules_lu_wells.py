# n+ beside p+ inside nwell, n+ inside nwell, and the only substrate tie 87 um away
from rules_draw import draw

draw([
    ("nwell", 0, 0, 10, 10),
    ("activ", 2, 2, 4, 4),
    ("psd", 2, 2, 4, 4),
    ("activ", 5, 5, 6, 6),
    ("activ", 12, 2, 13, 4),
    ("activ", 100, 0, 101, 1),
    ("psd", 100, 0, 101, 1),
])
