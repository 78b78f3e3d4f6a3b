# Renders build/gds/core.gds to doc/core_layout.png in the kit's layer colours.
import pya

WIDTH = 1000

view = pya.LayoutView()
view.load_layout("build/gds/core.gds")
view.load_layer_props("/opt/pdk/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
view.save_image("doc/core_layout.png", WIDTH, round(WIDTH * box.height() / box.width()))
