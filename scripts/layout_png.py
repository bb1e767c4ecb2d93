import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
WIDTH_PX = 1400
MIN_WIDTH_PX = 700
PX_PER_UM = 20


def render(source, target):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    index = view.load_layout(source, False)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), LAYER_PROPERTIES))
    view.add_missing_layers()
    view.max_hier()
    outline = view.cellview(index).layout().top_cell().dbbox()
    # A small block at full width shows its fill patterns dot by dot and makes a large file
    width_px = min(WIDTH_PX, max(MIN_WIDTH_PX, round(PX_PER_UM * outline.width())))
    height_px = max(1, round(width_px * outline.height() / outline.width()))
    view.save_image_with_options(target, width_px, height_px, 0, 0, 0, outline.enlarged(1.0, 1.0), False)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: layout_png.py LAYOUT.gds IMAGE.png")
    render(sys.argv[1], sys.argv[2])
