"""Render the built tank_core GDS to a small PNG (run with klayout -zz -r)."""
import os
import pya

gds = os.environ.get("GDS", "build/layout/tank_core.gds")
png = os.environ.get("PNG", "doc/tank_core_layout.png")
width = int(os.environ.get("WIDTH", "1000"))

# layers shown, bottom to top: (layer, datatype, colour)
shown = [
    (64, 20, 0x6060ff),  # nwell
    (65, 20, 0x30b030),  # diffusion
    (66, 20, 0xd03030),  # poly
    (67, 20, 0x9090c0),  # li
    (68, 20, 0x3050e0),  # metal1
    (69, 20, 0xe040e0),  # metal2
    (70, 20, 0x30c0c0),  # metal3
    (89, 44, 0xff8000),  # MIM top plate
    (71, 20, 0x80a000),  # metal4
    (72, 20, 0xc0a060),  # metal5
]

view = pya.LayoutView()
view.load_layout(gds, 0)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.clear_layers()
for layer, datatype, colour in shown:
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 1 if layer in (72, 71) else 0
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.zoom_fit()
box = view.box()
height = int(width * box.height() / box.width())
view.save_image(png, width, height)
