"""Draw a GDS top cell as a small PNG with the kit's layer colours."""
import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def main(gds, png, width=2400):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds)
    if os.path.exists(LAYERS):
        view.load_layer_props(LAYERS)
    view.max_hier()
    box = view.active_cellview().layout().top_cell().dbbox().enlarged(1.0, 1.0)
    height = int(width * box.height() / box.width())
    view.save_image_with_options(png, width, height, 0, 1, 0, box, False)
    print(f"{png}: {os.path.getsize(png)} bytes")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
