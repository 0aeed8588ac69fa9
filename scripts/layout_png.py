# Draws a GDS as a PNG with the PDK's layer colours; run as
# klayout -zz -r scripts/layout_png.py -rd gds=IN.gds -rd png=OUT.png -rd lyp=LAYERS.lyp -rd width=900
import pya

view = pya.LayoutView()
index = view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
box = view.cellview(index).layout().top_cell().dbbox().enlarged(1.0, 1.0)
size = int(width)
height = max(1, int(size * box.height() / box.width()))
view.resize(size, height)
view.zoom_box(box)
view.save_image(png, size, height)
