#!/usr/bin/env python3
# ============================================================================
# plot_layout.py  Picture of the drawn core for the datasheet
# ============================================================================
"""Draw doc/core_layout.png from build/layout/pufref_core.gds with KLayout's
Python module. Run from the project root after `make layout`:
$PYTHON_EXE doc/plot_layout.py"""

import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "layout" / "pufref_core.gds"
PNG = ROOT / "doc" / "core_layout.png"
WIDTH = 1000

# ----------------------------------------------------------------------------
# Layers drawn, bottom to top
# ----------------------------------------------------------------------------
# name, GDS layer and datatype, fill colour, stipple (0 solid, 1 hollow)
LAYERS = [
    ("nwell",  64, 20, 0xd8e8c8, 0),
    ("diff",   65, 20, 0x3fa34d, 0),
    ("tap",    65, 44, 0x8fbf5f, 0),
    ("poly",   66, 20, 0xd03030, 0),
    ("xhighres", 66, 13, 0x9b4dca, 0),
    ("li",     67, 20, 0x7a5c3e, 0),
    ("metal1", 68, 20, 0x3060d0, 0),
    ("metal2", 69, 20, 0xd0a020, 0),
    ("metal3", 70, 20, 0x20a0b0, 0),
]


def main():
    if not GDS.is_file():
        sys.exit(f"plot_layout: {GDS} is missing; run make layout first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(GDS), False)
    view.clear_layers()
    for name, layer, datatype, colour, stipple in LAYERS:
        node = lay.LayerProperties()
        node.source = f"{layer}/{datatype}@1"
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = stipple
        node.transparent = True
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().layout().top_cell().dbbox()
    height = int(WIDTH * box.height() / box.width())
    view.save_image(str(PNG), WIDTH, height)
    size = PNG.stat().st_size
    print(f"plot_layout: {PNG.relative_to(ROOT)}, {WIDTH} x {height}, {size // 1024} kB")


if __name__ == "__main__":
    main()
