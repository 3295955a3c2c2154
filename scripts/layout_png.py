#!/usr/bin/env python3
"""Picture of a layout's single top cell, drawn with the kit's layer colours.

Usage: layout_png.py LAYOUT.gds OUT.png [WIDTH]

The cell is drawn flat by KLayout's LayoutView in batch mode with
sg13g2.lyp, on a white background, WIDTH pixels wide (800 by default)
and as tall as the cell's aspect ratio asks, within 200 to 1200 pixels.
A picture above 200 kB is drawn again without smoothing and then
narrower, and the script fails if it cannot get under that size.
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

MAX_BYTES = 200_000
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LYP = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")


def draw(source, target, width=800):
    if not os.path.isfile(source):
        sys.exit(f"layout_png: {source}: no such file")
    if not os.path.isfile(LYP):
        sys.exit(f"layout_png: {LYP}: no such file")

    # read once on its own, so a garbled file fails with a clear message
    layout = db.Layout()
    try:
        layout.read(source)
    except RuntimeError as error:
        sys.exit(f"layout_png: {source}: unreadable ({str(error).splitlines()[0]})")
    tops = list(layout.top_cells())
    if len(tops) != 1:
        sys.exit(f"layout_png: {source}: needs one top cell, found {len(tops)}")
    box = tops[0].dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        sys.exit(f"layout_png: {source}: top cell {tops[0].name} is empty")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(source, True)
    view.load_layer_props(LYP)
    view.max_hier()
    view.zoom_fit()

    # smoothing costs bytes on a dense cell, so drop it first and then narrow the picture
    tries = [(width, 2)] + [(round(width * 0.8**step), 1) for step in range(4)]
    for pixels, oversampling in tries:
        height = min(1200, max(200, round(pixels * box.height() / box.width())))
        view.save_image_with_options(target, pixels, height, 0, oversampling, 0, db.DBox(), False)
        size = os.path.getsize(target)
        if size <= MAX_BYTES:
            print(f"{target}: {pixels} x {height} px, {size} bytes")
            return
    os.remove(target)
    sys.exit(f"layout_png: {target} stays above {MAX_BYTES} bytes")


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: layout_png.py LAYOUT.gds OUT.png [WIDTH]")
    draw(sys.argv[1], sys.argv[2], int(sys.argv[3]) if len(sys.argv) == 4 else 800)
