# ------------------------------------------------------------------------------
# plot.py    picture of the built opamp_trim layout
# ------------------------------------------------------------------------------
# klayout -zz -r layout/plot.py -rd gds=build/layout/opamp_trim.gds -rd png=doc/opamp_trim_layout.png

import os
import sys

import pya

layer_file = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                          "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# Layers shown, by GDS number: active, poly, nwell, metals and the MIM
shown = {1, 5, 31, 8, 10, 30, 50, 67, 126, 36}

gds_path = globals().get("gds", "build/layout/opamp_trim.gds")
png_path = globals().get("png", "doc/opamp_trim_layout.png")
if not os.path.exists(gds_path):
    sys.exit(f"plot: no layout at {gds_path}")

view = pya.LayoutView()
view.load_layout(gds_path, True)
view.load_layer_props(layer_file)
view.max_hier()
for node in view.each_layer():
    if node.source_layer not in shown or node.source_datatype != 0:
        node.visible = False
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(png_path, 720, 740)
print(f"plot: wrote {png_path}")
