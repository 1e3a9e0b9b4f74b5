# klayout -zz -r layout/block_png.py -rd gds=GDS -rd png=PNG
import pya

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, 0)
view.max_hier()
view.zoom_fit()

# the longer side at 1000 pixels, the other to the cell's proportions
box = view.cellview(0).layout().top_cell().dbbox()
scale = 1000 / max(box.width(), box.height())
view.save_image(png, max(200, round(box.width() * scale)), max(200, round(box.height() * scale)))
