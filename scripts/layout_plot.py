import klayout.db as db
import klayout.lay as lay

view = lay.LayoutView()
view.load_layout("build/layout/column_slice.gds", True)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
# 420 by 1300 pixels keeps the PNG under 100 kB
view.save_image_with_options("doc/column_slice.png", 420, 1300, 0, 0, 0.0, db.DBox(), False)
