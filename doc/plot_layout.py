"""Generates doc/dcca_layout.png, a view of the whole drawn DCCA core, from build/gds/dcca.gds."""
import os
import sys

import klayout.lay as lay

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/gds/dcca.gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else "doc/dcca_layout.png"
PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# markers and text only clutter a view this small
HIDDEN = {(63, 0), (51, 0), (52, 0), (40, 0), (128, 0), (111, 0), (8, 2), (5, 2), (31, 2), (44, 0), (14, 0)}


def main():
    view = lay.LayoutView()
    view.load_layout(GDS, True)
    view.load_layer_props(PROPERTIES)
    view.max_hier()
    for layer in view.each_layer():
        source = layer.source_layer, layer.source_datatype
        if source in HIDDEN:
            layer.visible = False
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    box = view.active_cellview().layout().top_cell().dbbox()
    height = 1400
    width = int(height * box.width() / box.height()) + 1
    view.zoom_box(box)
    view.save_image(PNG, width, height)


if __name__ == "__main__":
    main()
