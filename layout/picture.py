# Layout picture from a GDS, with the kit's layer colours
import os
import pya

gds = os.environ["GDS"]
png = os.environ["PNG"]
properties = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds)
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.save_image(png, 800, 800)
print(f"picture: wrote {png}")
