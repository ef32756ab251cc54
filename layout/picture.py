# Renders build/gds/array.gds to doc/array_layout.png: klayout -zz -r layout/picture.py
import pya

view = pya.LayoutView()
view.load_layout("build/gds/array.gds", 0)
view.max_hier()
colours = {(64, 20): 0x9999ff, (65, 20): 0x00cc66, (65, 44): 0x006633, (66, 20): 0xff3333, (67, 20): 0xcc9900,
           (68, 20): 0x3366ff, (69, 20): 0xff66ff, (70, 20): 0x00cccc}
for (layer, datatype), colour in colours.items():
    node = pya.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@1"
    node.fill_color = node.frame_color = colour
    node.dither_pattern = 5 if layer >= 68 else 1
    view.insert_layer(view.end_layers(), node)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_box(pya.DBox(-1, -2.5, 109, 28.5))
view.save_image("doc/array_layout.png", 1600, 440)
