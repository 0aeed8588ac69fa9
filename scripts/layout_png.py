# Draws a GDS as a PNG with the PDK's layer colours; run as
# klayout -zz -r scripts/layout_png.py -rd gds=IN.gds -rd png=OUT.png -rd lyp=LAYERS.lyp -rd width=900
import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
size = int(width)
box = view.box()
view.save_image(png, size, max(1, int(size * box.height() / box.width())))
