# ----------------------------------------------------------------------------
# servo_core_png.py  datasheet picture of the servo_core layout
# ----------------------------------------------------------------------------
# klayout -zz -rd gds=GDS -rd png=PNG -rd lyp=LYP -r layout/servo_core_png.py
import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 1200, 620)
