# run as: klayout -zz -r doc/layout_picture.py -rd gds=GDS -rd lyp=LYP -rd png=PNG -rd width=W -rd height=H
import klayout.db as db
import klayout.lay as lay

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.save_image_with_options(png, int(width), int(height), 0, 0, 0, db.DBox(), False)
