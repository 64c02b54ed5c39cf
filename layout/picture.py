"""A small PNG of a built block for the documentation, in the kit's layer colours.

    python -m layout.picture BLOCK.gds OUT.png
"""

import os
import sys

import klayout.lay as lay

WIDTH_PX = 640
LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout",
                                "tech", "sg13g2.lyp")
HIDDEN = ("prBoundary", "EXTBlock", "Substrate")


def main(argv):
    if len(argv) != 2:
        print("usage: python -m layout.picture BLOCK.gds OUT.png", file=sys.stderr)
        return 2
    gds, png = argv
    for path in (gds, LAYER_PROPERTIES):
        if not os.path.isfile(path):
            print(f"picture: no file {path}", file=sys.stderr)
            return 1
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    for layer in view.each_layer():
        if any(layer.name.startswith(name) for name in HIDDEN):
            layer.visible = False
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    box = view.box()
    height_px = max(1, int(WIDTH_PX * box.height() / box.width()))
    view.save_image(png, WIDTH_PX, height_px)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
