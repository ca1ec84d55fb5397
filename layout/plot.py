"""Picture of a GDS with the kit's KLayout colours (run with a Python that has the klayout module)."""

import argparse
import os

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1200, help="picture width in pixels")
    args = parser.parse_args()

    view = lay.LayoutView()
    view.load_layout(args.gds, 0)
    view.max_hier()
    colours = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech",
                           "sky130A.lyp")
    view.load_layer_props(colours)
    # Labels and pin shapes hide the drawing at this scale.
    for layer in view.each_layer():
        if layer.source_datatype in (5, 16):
            layer.visible = False
    view.set_config("text-visible", "false")
    view.set_config("background-color", "#ffffff")
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = int(args.width * box.height() / box.width())
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
