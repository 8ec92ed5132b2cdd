"""Draws a GDS into a PNG with the kit's layer colours (the layout pictures in doc/ come from here)."""

import argparse
import os

import klayout.db as db
import klayout.lay as lay

MARGIN = 0.03


def drop_child_texts(layout, top):
    """Leaves only the top cell's labels, so the pins of a macro stay readable."""
    for cell in layout.each_cell():
        if cell.cell_index() == top.cell_index():
            continue
        for layer in layout.layer_indexes():
            shapes = cell.shapes(layer)
            for text in list(shapes.each(db.Shapes.STexts)):
                shapes.erase(text)


def picture(source, target, width_px, top_labels, text_um):
    properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if not os.path.isfile(properties):
        raise SystemExit(f"missing layer properties {properties}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    if text_um:
        view.set_config("text-color", "#000000")
        view.set_config("default-text-size", str(text_um))
        view.set_config("apply-text-trans", "false")
    layout = db.Layout()
    layout.read(source)
    top = layout.top_cell()
    if top_labels:
        drop_child_texts(layout, top)
    view.show_layout(layout, False)
    view.load_layer_props(properties)
    view.max_hier()

    box = top.dbbox()
    box = box.enlarged(box.width() * MARGIN, box.height() * MARGIN)
    view.zoom_box(box)
    height = round(width_px * box.height() / box.width())
    view.save_image(target, width_px, height)
    print(f"{target}: {width_px} x {height} px of {top.name}, {box.width():.2f} x {box.height():.2f} um")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("--width", type=int, default=1000, help="picture width in pixels")
    parser.add_argument("--top-labels", action="store_true", help="show the top cell's labels only")
    parser.add_argument("--text-um", type=float, default=0.0, help="label height in um, for every label")
    arguments = parser.parse_args()
    picture(arguments.source, arguments.target, arguments.width, arguments.top_labels, arguments.text_um)


if __name__ == "__main__":
    main()
