# Renders build/gds/core.gds to doc/core_layout.png with the kit's layer colours.
import pya

TECH = "/opt/pdk/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

view = pya.LayoutView()
view.load_layout("build/gds/core.gds")
view.load_layer_props(TECH)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image("doc/core_layout.png", 900, 1300)
