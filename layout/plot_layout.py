# ==============================================================================
# plot_layout.py : PNG of a GDS in the kit's colours
# ==============================================================================
# klayout -zz -r layout/plot_layout.py -rd gds=IN.gds -rd png=OUT.png
import os
import pya

layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(png, 900, 900)
