"""Render a drawn cell's GDS to a small PNG with the kit's layer colors."""

import os
import sys

import klayout.lay as lay

WIDTH = 520


def layer_properties():
    return os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")


def save(view, box, png, width):
    """Write the view's box, 1 um round it, at the given width in pixels."""
    box = box.enlarged(1.0, 1.0)
    height = int(width * box.height() / box.width())
    view.save_image_with_options(png, width, height, 0, 1, 0, box, False)
    if not os.path.getsize(png):
        sys.exit(f"nothing written to {png}")


def main():
    gds, png = sys.argv[1], sys.argv[2]

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(layer_properties())
    view.max_hier()
    view.zoom_fit()
    save(view, view.active_cellview().cell.dbbox(), png, WIDTH)


if __name__ == "__main__":
    main()
