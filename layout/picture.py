import os
import pya

width = 1600
view = pya.LayoutView()
view.load_layout(source, 0)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
box = view.cellview(0).layout().top_cell().dbbox().enlarged(0.5, 0.5)
view.zoom_box(box)
view.save_image(target, width, round(width * box.height() / box.width()))
