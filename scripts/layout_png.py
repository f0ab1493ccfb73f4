# klayout -zz -rd gds=IN.gds -rd png=OUT.png -rd lyp=LAYERS.lyp -r scripts/layout_png.py
import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()

view.zoom_fit()
view.save_image(png, 900, 620)
