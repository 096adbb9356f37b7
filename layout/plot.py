# Layout picture of the readout core
import os
import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "layout", "core.gds")
PNG = os.path.join(ROOT, "doc", "core_layout.png")
TECH = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech")

# load the layout with the kit's colours
view = lay.LayoutView()
view.load_layout(GDS)
view.load_layer_props(os.path.join(TECH, "sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()

# write a small picture
print("writing %s" % PNG)
view.save_image_with_options(PNG, 900, 1200, 2, 0, 0, db.DBox(), False)
