import os

import pya


class LayoutError(Exception):
    pass


LAYOUT = "build/layout/ondrx24_core.gds"
PICTURE = "doc/layout.png"
PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

if not os.path.exists(LAYOUT):
    raise LayoutError(f"{LAYOUT} is missing, run make layout first")

view = pya.LayoutView()
view.load_layout(LAYOUT, "sg13g2", False)
view.load_layer_props(PROPERTIES)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(PICTURE, 1600, 420)
print(f"wrote {PICTURE}")
