# Writes doc/ota1_layout.png from build/layout/ota1.gds; run as klayout -zz -r layout/plot.py
import pya

view = pya.LayoutView()
view.load_layout("build/layout/ota1.gds", True)
view.max_hier()

# drawing layers only, in IHP's usual colours
layers = [
    (31, 0, 0xc0c0c0, "NWell"),
    (1, 0, 0x00cc66, "Activ"),
    (14, 0, 0xffaa00, "pSD"),
    (5, 0, 0xff0000, "GatPoly"),
    (128, 0, 0xff66cc, "PolyRes"),
    (8, 0, 0x3366ff, "Metal1"),
    (10, 0, 0xcc33ff, "Metal2"),
    (30, 0, 0x00aaaa, "Metal3"),
    (50, 0, 0x999900, "Metal4"),
    (67, 0, 0x885500, "Metal5"),
    (36, 0, 0x666666, "MIM"),
    (126, 0, 0xaa0000, "TopMetal1"),
]
view.clear_layers()
for layer, datatype, colour, name in layers:
    node = pya.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@1"
    node.name = name
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = 2
    view.insert_layer(view.end_layers(), node)

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image("doc/ota1_layout.png", 1400, 1100)
