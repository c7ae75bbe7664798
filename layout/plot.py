import os
import pya

GDS = os.environ.get("ILFD1_GDS", "build/layout/ilfd1.gds")
PNG = os.environ.get("ILFD1_PNG", "doc/img/ilfd1_layout.png")
LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(GDS)
view.load_layer_props(LYP)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(PNG, 960, 600)
print("wrote", PNG)
