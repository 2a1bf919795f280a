#!/usr/bin/env python3
"""Layout picture"""

import argparse
import math
import os
import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer, colour and dither pattern (0 solid, 1 hollow, others hatched), drawn bottom up
LAYERS = [
    ("Activ", 1, "#2e8b57", 5),
    ("GatPoly", 5, "#d62728", 0),
    ("Metal1", 8, "#1f5fd6", 9),
    ("Metal2", 10, "#b8860b", 10),
    ("Metal3", 30, "#8e44ad", 9),
    ("Metal4", 50, "#e377c2", 10),
    ("Metal5", 67, "#17becf", 9),
    ("TopMetal1", 126, "#ff7f0e", 10),
    ("TopMetal2", 134, "#7f7f7f", 9),
]

WIDTH = 900
MAX_BYTES = 300_000


def bar_length(width):
    """A 1, 2 or 5 times a power of ten near a fifth of the width, in um."""
    target = width / 5
    power = 10 ** math.floor(math.log10(target))
    for step in (5, 2, 1):
        if step * power <= target:
            return step * power
    return power


def parse_arguments():
    parser = argparse.ArgumentParser(description="Render a GDS cell to a PNG with a scale bar in um.")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=WIDTH, help="image width in pixels")
    return parser.parse_args()


def main():
    arguments = parse_arguments()
    if not os.path.isfile(arguments.gds):
        sys.exit(f"error: {arguments.gds}: file is missing")

    # load the layout and pick the cell
    view = lay.LayoutView()
    view.load_layout(arguments.gds, True)
    cellview = view.active_cellview()
    cell = cellview.layout().cell(arguments.cell)
    if cell is None:
        sys.exit(f"error: {arguments.gds}: no cell {arguments.cell}")
    cellview.cell = cell
    print(f"layout_plot: {arguments.gds}, cell {arguments.cell}, "
          f"{cell.dbbox().width():.1f} x {cell.dbbox().height():.1f} um", flush=True)

    # set up the look
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("ruler-color", "#000000")
    view.set_config("text-visible", "false")
    view.set_config("default-text-size", "0.1")

    # draw the main layers only
    view.clear_layers()
    for name, number, colour, pattern in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{number}/0@1"
        node.name = name
        node.fill_color = int(colour[1:], 16)
        node.frame_color = int(colour[1:], 16)
        node.dither_pattern = pattern
        node.width = 1
        view.insert_layer(view.end_layers(), node)

    # put a scale bar under the lower-left corner
    box = cell.dbbox()
    if box.empty() or box.width() <= 0:
        sys.exit(f"error: {arguments.gds}: cell {arguments.cell} is empty")
    length = bar_length(box.width())
    margin = 0.08 * max(box.width(), box.height())
    ruler = lay.Annotation()
    ruler.p1 = db.DPoint(box.left, box.bottom - margin / 2)
    ruler.p2 = db.DPoint(box.left + length, box.bottom - margin / 2)
    ruler.style = lay.Annotation.StyleRuler
    ruler.fmt = f"{length:g} um"
    view.insert_annotation(ruler)

    # fit the whole hierarchy and the bar into the image
    view.max_hier()
    frame = box.enlarged(margin / 2, margin)
    height = min(max(200, round(arguments.width * frame.height() / frame.width())), 2 * arguments.width)
    view.zoom_box(frame)
    directory = os.path.dirname(arguments.png)
    if directory:
        os.makedirs(directory, exist_ok=True)
    view.save_image_with_options(arguments.png, arguments.width, height, 0, 0, 0, frame, False)

    size = os.path.getsize(arguments.png)
    print(f"layout_plot: wrote {arguments.png}, {arguments.width} x {height} px, {size // 1000} kB", flush=True)
    if size > MAX_BYTES:
        sys.exit(f"error: {arguments.png} is {size // 1000} kB, over {MAX_BYTES // 1000} kB")


if __name__ == "__main__":
    main()
