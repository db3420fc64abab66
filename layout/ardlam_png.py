# a PNG of a drawn GDS, for reviews (run by make layout-png)
import pya

pixels = int(size) if "size" in globals() else 800
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.zoom_fit()
view.save_image(png, pixels, pixels)
