# ------------------------------------------------------------------------------
# routed_png.py    generates doc/cal_logic_routed.png from the routed GDS
# ------------------------------------------------------------------------------

import pya

gds = globals().get("gds")
out = globals().get("out")
px = int(globals().get("px") or 720)
if not gds or not out:
    raise RuntimeError("routed_png.py needs -rd gds=... -rd out=...")

# (layer, datatype): (name, colour, dither pattern index, transparent)
STYLE = [
    ((189, 0), "prBoundary", 0x808080, 1),
    ((1, 0),   "Activ",      0x2e7d32, 2),
    ((5, 0),   "GatPoly",    0xb71c1c, 2),
    ((8, 0),   "Metal1",     0x1e88e5, 5),
    ((10, 0),  "Metal2",     0xd81b60, 9),
    ((30, 0),  "Metal3",     0x43a047, 9),
    ((50, 0),  "Metal4",     0xfdd835, 9),
    ((67, 0),  "Metal5",     0x8e24aa, 9),
    ((126, 0), "TopMetal1",  0xfb8c00, 9),
    ((134, 0), "TopMetal2",  0x00acc1, 9),
]

view = pya.LayoutView()
view.load_layout(gds, False)
view.clear_layers()
layout = view.cellview(0).layout()
for (layer, dtype), name, colour, dither in STYLE:
    if layout.find_layer(layer, dtype) is None:
        continue
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{dtype}@1"
    props.name = name
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = dither
    props.width = 1
    view.insert_layer(view.end_layers(), props)

view.set_config("background-color", "#101010")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(out, px, px)
print(f"routed_png.py: wrote {out} ({px} x {px} px)")
