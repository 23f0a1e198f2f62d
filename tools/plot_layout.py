#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# plot_layout.py : small PNG of a drawn cell
# -----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LONG_SIDE   = 720
TITLE_LAYER = (255, 0)


def load(source):
    if not source.is_file() or source.stat().st_size == 0:
        sys.exit(f"{source}: no GDS")
    layout = db.Layout()
    layout.read(str(source))
    tops = layout.top_cells()
    if len(tops) != 1:
        sys.exit(f"{source}: {len(tops)} top cells, expected one")
    top = tops[0]
    if top.bbox().empty():
        sys.exit(f"{source}: cell {top.name} is empty")
    return layout, top


def add_title(layout, top, text):
    """Title glyphs above the cell, as wide as the cell at most."""
    box = top.dbbox()
    generator = db.TextGenerator.default_generator()
    height = max(box.width(), box.height()) * 0.035
    glyphs = generator.text(text, layout.dbu, height / generator.dheight())
    width = glyphs.bbox().width() * layout.dbu
    if width > box.width():
        height *= box.width() / width
        glyphs = generator.text(text, layout.dbu, height / generator.dheight())
    place = db.Trans(db.Point(int(box.left / layout.dbu),
                              int((box.top + 0.6 * height) / layout.dbu)))
    top.shapes(layout.layer(*TITLE_LAYER)).insert(glyphs.transformed(place))


def main(source, target):
    layout, top = load(source)
    box = top.dbbox()
    title = f"{top.name}, {box.width():.1f} x {box.height():.1f} um"
    add_title(layout, top, title)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.show_layout(layout, False)
    properties = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    view.load_layer_props(str(properties))

    # title glyphs in solid black above the cell
    node = lay.LayerPropertiesNode()
    node.source = f"{TITLE_LAYER[0]}/{TITLE_LAYER[1]}@1"
    node.fill_color = node.frame_color = 0x000000
    node.dither_pattern = 0
    view.insert_layer(view.end_layers(), node)

    view.max_hier()
    view.zoom_fit()
    full = top.dbbox()
    full = full.enlarged(0.02 * max(full.width(), full.height()))
    scale = LONG_SIDE / max(full.width(), full.height())
    width, height = round(full.width() * scale), round(full.height() * scale)
    target.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(target), width, height, 0, 0, 0, full, False)
    if not target.is_file() or target.stat().st_size == 0:
        sys.exit(f"{target}: not written")
    print(f"{target}: {target.stat().st_size // 1024} kB")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py CELL.gds OUT.png")
    main(Path(sys.argv[1]), Path(sys.argv[2]))
