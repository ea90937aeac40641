"""Render the drawn core to a PNG: metals, MIM and devices, without implants."""
import os
import sys
import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.max_hier()

# Drawing layers worth seeing at this scale, bottom to top
layers = [
    ((1, 0), "#80c080", "Activ"),
    ((5, 0), "#d04040", "GatPoly"),
    ((128, 0), "#f0a000", "PolyRes"),
    ((8, 0), "#4060ff", "Metal1"),
    ((10, 0), "#a0a0ff", "Metal2"),
    ((30, 0), "#40c0c0", "Metal3"),
    ((50, 0), "#c040c0", "Metal4"),
    ((67, 0), "#909090", "Metal5"),
    ((36, 0), "#202020", "MIM"),
    ((126, 0), "#e0c000", "TopMetal1"),
]
view.clear_layers()
for (layer, datatype), colour, name in layers:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.name = name
    props.fill_color = int(colour[1:], 16)
    props.frame_color = int(colour[1:], 16)
    props.dither_pattern = 5 if name not in ("TopMetal1", "MIM") else 2
    props.transparent = True
    view.insert_layer(view.end_layers(), props)
view.zoom_fit()
view.save_image(png, 520, 780)
print(f"{png}: {os.path.getsize(png)} bytes")
