# klayout -zz -r layout/snapshot.py -rd gds=GDS -rd png=PNG -rd caption=TEXT [-rd size=WIDTHxHEIGHT]
import pya

# layer, colour, fill pattern (0 solid, 1 hollow, 5 sparse hatch), name
LAYERS = [
    ((31, 0), 0xb0b0b0, 1, "NWell"),
    ((44, 0), 0xc8a000, 1, "ThickGateOx"),
    ((1, 0), 0x2ca02c, 0, "Activ"),
    ((5, 0), 0xd62728, 0, "GatPoly"),
    ((128, 0), 0x8c564b, 0, "PolyRes"),
    ((8, 0), 0x1f77b4, 5, "Metal1"),
    ((10, 0), 0x9467bd, 5, "Metal2"),
    ((30, 0), 0xe377c2, 5, "Metal3"),
    ((50, 0), 0x17becf, 5, "Metal4"),
    ((67, 0), 0xbcbd22, 5, "Metal5"),
    ((36, 0), 0xff7f0e, 0, "MIM"),
    ((126, 0), 0x7f7f7f, 5, "TopMetal1"),
    ((134, 0), 0xff9896, 5, "TopMetal2"),
]
LABELS = [(8, 25), (30, 25), (50, 25), (67, 25), (126, 25), (134, 25)]
CAPTION = (255, 0)
WIDTH, HEIGHT = (int(number) for number in globals().get("size", "560x1200").split("x"))

view = pya.LayoutView()
index = view.load_layout(gds, False)
layout = view.cellview(index).layout()
top = layout.top_cell()
box = top.dbbox()

# caption and a bold copy of each port name under the cell
layer = layout.layer(*CAPTION)
height = 3.0
top.shapes(layer).insert(pya.DText(caption, pya.DTrans(box.left, box.bottom - 24.0), height, -1))
names = layout.layer(254, 0)
south = []
for number, datatype in LABELS:
    found = layout.find_layer(number, datatype)
    if found is None:
        continue
    for shape in top.shapes(found).each():
        if shape.is_text():
            text = shape.dtext
            if text.y < box.bottom + 10.0:
                south.append(text)
            else:
                top.shapes(names).insert(pya.DText(text.string, pya.DTrans(text.x, text.y), 5.0, -1))
# ports along the south edge lie close together: names go below the cell in
# staggered rows, each with a lead to its label
for row, text in enumerate(sorted(south, key=lambda text: text.x)):
    y = box.bottom - 4.0 - 4.0 * (row % 4)
    top.shapes(names).insert(pya.DBox(text.x - 0.2, y + 3.2, text.x + 0.2, text.y))
    top.shapes(names).insert(pya.DText(text.string, pya.DTrans(text.x - 1.0, y), 3.0, -1))

view.clear_layers()
for (number, datatype), colour, pattern, name in LAYERS:
    node = pya.LayerPropertiesNode()
    node.source = f"{number}/{datatype}@{index + 1}"
    node.name = name
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = pattern
    node.transparent = True
    view.insert_layer(view.end_layers(), node)
for number, datatype, colour in ((254, 0, 0x000000), (255, 0, 0x000000)):
    node = pya.LayerPropertiesNode()
    node.source = f"{number}/{datatype}@{index + 1}"
    node.fill_color = colour
    node.frame_color = colour
    view.insert_layer(view.end_layers(), node)

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("apply-text-trans", "true")
view.set_config("default-text-size", "3")
view.max_hier()
view.zoom_box(pya.DBox(box.left - 4, box.bottom - 30, box.right + 4, box.top + 8))
view.save_image(png, WIDTH, HEIGHT)
