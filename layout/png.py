# Core layout picture
#
# Renders the GDS that layout/core.py writes into a small PNG for the docs (doc/core_layout.png,
# a generated file: make layout-png).
# Run: klayout -zz -rd gds=build/layout/core.gds -rd png=doc/core_layout.png -r layout/png.py
import os
import pya

GDS = globals().get("gds", "build/layout/core.gds")
PNG = globals().get("png", "doc/core_layout.png")
if not os.path.exists(GDS):
    raise RuntimeError(f"layout/png.py: {GDS} is missing (make layout)")

# Show the main drawing layers, each in one colour
LAYERS = [("NWell", 31, "#c8e6c9"), ("Activ", 1, "#2e7d32"), ("GatPoly", 5, "#d32f2f"), ("Metal1", 8, "#1565c0"),
          ("Metal3", 30, "#6a1b9a"), ("Metal4", 50, "#ef6c00"), ("Metal5", 67, "#9e9e9e"), ("MIM", 36, "#fbc02d"),
          ("TopMetal1", 126, "#5d4037")]
view = pya.LayoutView()
view.load_layout(GDS, True)
view.clear_layers()
for name, layer, colour in LAYERS:
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/0@1"
    props.name = name
    props.fill_color = props.frame_color = int(colour[1:], 16)
    props.dither_pattern = 0 if name in ("NWell", "Metal5", "MIM") else 1
    props.transparent = name not in ("NWell",)
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# Write the picture
view.save_image_with_options(PNG, 800, 620, 0, 0, 0, pya.DBox(), False)
print(f"wrote {PNG}")
