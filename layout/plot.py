"""Picture of a drawn block for the documents, with the kit's layer colours."""

import os
import sys

import klayout.lay as lay

WIDTH = 800


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = max(200, min(1200, int(WIDTH * box.height() / max(box.width(), 1e-9))))
    view.save_image(png, WIDTH, height)


if __name__ == "__main__":
    main(*sys.argv[1:3])
