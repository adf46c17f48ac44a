#!/usr/bin/env python3
# Layout picture for the datasheet

import argparse
import os

import klayout.db as db
import klayout.lay as lay

HIDDEN = {(63, 0), (51, 0), (52, 0), (40, 0), (128, 0), (129, 0)}


def main():
    parser = argparse.ArgumentParser(description="Write a PNG of the drawn op-amp core")
    parser.add_argument("gds", help="build/layout/kc_opamp.gds")
    parser.add_argument("png", help="picture to write")
    parser.add_argument("--width", type=int, default=900, help="picture width in pixels")
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(args.gds, True)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()

    # hide markers that say nothing about the drawing
    for node in view.each_layer():
        if (node.source_layer, node.source_datatype) in HIDDEN:
            node.visible = False

    box = view.active_cellview().layout().top_cell().dbbox()
    view.zoom_box(box.enlarged(db.DVector(1.0, 1.0)))
    height = int(args.width * (box.height() + 2) / (box.width() + 2))
    view.save_image(args.png, args.width, height)
    print(f"wrote {args.png}: {args.width} x {height} pixels of {box.width():.2f} um x {box.height():.2f} um")


if __name__ == "__main__":
    main()
