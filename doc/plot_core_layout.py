# generates doc/core_layout.png from the core's GDS; run by `make doc/core_layout.png` as
# klayout -zz -r doc/plot_core_layout.py -rd gds=build/layout/core.gds -rd png=doc/core_layout.png
import os

import pya

kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(kit)
view.max_hier()

# text and boundary layers only clutter a picture of this size
hidden = {25, 4}
for layer in view.each_layer():
    if layer.source_datatype in hidden or layer.source_layer == 189:
        layer.visible = False

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 700, 760)
