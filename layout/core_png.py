# doc/core.png: the drawn core in the kit's layer colours; from the project root: klayout -zz -r layout/core_png.py
import os
import pya

view = pya.LayoutView()
view.load_layout("build/layout/fusmir_core.gds", 0)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(os.environ.get("PNG", "doc/core.png"), 1200, 660)
