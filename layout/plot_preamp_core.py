# Writes doc/preamp_core_klayout.png, a picture of build/layout/preamp_core.gds, when run by klayout -zz
import pya

view = pya.LayoutView()
view.load_layout(gds, True)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(png, 1200, 900)
