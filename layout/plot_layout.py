"""Draws a GDS into a PNG with the kit's layer colours: plot_layout.py GDS CELL LYP PNG [WIDTH]"""

import sys

import klayout.lay as lay


def draw(gds, properties, png, width, texts=True):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(properties)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true" if texts else "false")
    view.max_hier()
    box = view.active_cellview().cell.dbbox()
    height = round(width * box.height() / box.width())
    view.resize(width, height)
    view.zoom_box(box.enlarged(2.0, 2.0))
    view.save_image(png, width, height)


if __name__ == "__main__":
    gds, cell, properties, png = sys.argv[1:5]
    draw(gds, properties, png, int(sys.argv[5]) if len(sys.argv) > 5 else 900)
