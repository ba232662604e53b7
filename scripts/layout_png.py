# KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r scripts/layout_png.py \
#     -rd gds=build/gds/ota1.gds -rd png=doc/ota1_layout.png
import pya

width = int(globals().get("size", "900"))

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
]

colours = {layer: (colour, name) for layer, colour, name in SHOWN}
view = pya.LayoutView()
view.load_layout(gds, False)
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
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
height = int(width * box.height() / box.width())
view.save_image_with_options(png, width, height, 0, 0, 0, box.enlarged(1, 1), False)
