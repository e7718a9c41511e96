"""Render the built core layout to a PNG for the datasheet."""
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(gds, png, width=600):
    print(f"layout_png: reading {gds}")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.set_config("background-color", "#ffffff")
    view.max_hier()
    view.zoom_fit()
    box = view.cellview(0).layout().top_cell().dbbox()
    height = int(width * box.height() / box.width())
    view.save_image_with_options(png, width, height, 0, 0, 0, db.DBox(), True)
    print(f"layout_png: wrote {png}, {width} x {height} px")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
