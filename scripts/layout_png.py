import pya

width = int(globals().get("size", "900"))
row_width = float(globals().get("row_um", "260"))
SPACE = 8.0
NAME_LAYER = (255, 0)

# drawn layers only, bottom up, with their colours
SHOWN = [
    ((31, 0), 0xc8e6c9, "NWell"),
    ((1, 0), 0x4caf50, "Activ"),
    ((14, 0), 0xffe082, "pSD"),
    ((5, 0), 0xe53935, "GatPoly"),
    ((128, 0), 0x8e24aa, "PolyRes"),
    ((8, 0), 0x1e88e5, "Metal1"),
    ((10, 0), 0xfb8c00, "Metal2"),
    ((30, 0), 0x6d4c41, "Metal3"),
    ((50, 0), 0x00897b, "Metal4"),
    ((67, 0), 0x9e9e9e, "Metal5"),
    ((36, 0), 0x5e35b1, "MIM"),
    ((126, 0), 0xf06292, "TopMetal1"),
    (NAME_LAYER, 0x000000, "name"),
]

# each leaf's top cell side by side, rows filled from the left, its name below it
layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("leaves")
names = layout.layer(*NAME_LAYER)
x = y = row_height = 0.0
for path in gds.split(","):
    source = pya.Layout()
    source.read(path)
    leaf = source.top_cell()
    cell = layout.create_cell(leaf.name)
    cell.copy_tree(leaf)
    box = cell.dbbox()
    if x > 0 and x + box.width() > row_width:
        x, y, row_height = 0.0, y - row_height - 3 * SPACE, 0.0
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x - box.left, y - box.top)))
    top.shapes(names).insert(pya.DText(leaf.name, x, y - box.height() - SPACE))
    x += box.width() + SPACE
    row_height = max(row_height, box.height())

colours = {layer: (colour, name) for layer, colour, name in SHOWN}
view = pya.LayoutView()
view.show_layout(layout, False)
view.max_hier()
entry = view.begin_layers()
while not entry.at_end():
    node = entry.current()
    layer = (node.source_layer, node.source_datatype)
    node.visible = layer in colours
    if layer in colours:
        node.fill_color = node.frame_color = 0xff000000 | colours[layer][0]
        node.dither_pattern = {31: 1, 1: 0}.get(layer[0], 5)
    entry.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "4")
view.zoom_fit()
box = top.dbbox()
height = int(width * box.height() / box.width())
view.save_image_with_options(png, width, height, 0, 0, 0, box.enlarged(1, 1), False)
