"""Draws a GDS into a PNG with the kit's layer colours (doc/layout_core.png comes from here)."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH_PX = 1000
MARGIN = 0.03


def picture(source, target):
    properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if not os.path.isfile(properties):
        raise SystemExit(f"missing layer properties {properties}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(source, True)
    view.load_layer_props(properties)
    view.max_hier()

    top = view.cellview(0).layout().top_cell()
    box = top.dbbox()
    box = box.enlarged(box.width() * MARGIN, box.height() * MARGIN)
    view.zoom_box(box)
    height = round(WIDTH_PX * box.height() / box.width())
    view.save_image(target, WIDTH_PX, height)
    print(f"{target}: {WIDTH_PX} x {height} px of {top.name}, {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: picture.py SOURCE.gds TARGET.png")
    picture(sys.argv[1], sys.argv[2])
