# PNG of a GDS, for the docs: klayout -zz -rd gds=IN -rd png=OUT -r layout/snapshot.py
import pya

view = pya.LayoutView()
view.load_layout(gds, False)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(png, 1400, 900)
