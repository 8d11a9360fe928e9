# metal1, metal2 and metal5 lines 10.5 um wide with a narrow line 0.5 um beside each over a 12 um run
from rules_draw import draw

boxes = []
for offset, layer in ((0, "metal1"), (30, "metal2"), (60, "metal5")):
    boxes.append((layer, offset, 0, offset + 10.5, 20))
    boxes.append((layer, offset + 11, 4, offset + 11.3, 16))
draw(boxes)
