# Delay line layout plot
import glob
import os

import pya

view = pya.LayoutView()
view.load_layout(gds, True)
properties = glob.glob(os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.tech/klayout/tech/*.lyp"))
if properties:
    view.load_layer_props(properties[0])
view.max_hier()
view.zoom_fit()

# Save a small image, wide like the line
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.save_image_with_options(png, 1200, 400, 0, 0, 0, pya.DBox(), False)
print(f"view: {gds} drawn to {png}")
