#!/usr/bin/env python3
# ============================================================================
# plot_layout.py  Pictures of the drawn leaves for the datasheet
# ============================================================================
"""Draw doc/core_layout.png from build/layout/pufref_core.gds, and
doc/leaves_layout.png from the start-up, cascode bias, buffer, sinks and test
multiplexer side by side at one scale, with KLayout's Python module. Run
from the project root after `make layout`: $PYTHON_EXE doc/plot_layout.py"""

import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parent.parent
LAYOUT_DIR = ROOT / "build" / "layout"
CORE = "pufref_core"
LEAVES = ["pufref_startup", "pufref_cbias", "pufref_buffer", "pufref_sinks", "pufref_testmux"]
GAP_UM = 10.0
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


def gds_of(cell):
    path = LAYOUT_DIR / f"{cell}.gds"
    if not path.is_file():
        sys.exit(f"plot_layout: {path} is missing; run make layout first")
    return path


def row_of_leaves():
    """One layout with the leaves side by side, bottoms aligned."""
    layout = db.Layout()
    options = db.LoadLayoutOptions()
    options.cell_conflict_resolution = db.LoadLayoutOptions.CellConflictResolution.RenameCell
    for cell in LEAVES:
        layout.read(str(gds_of(cell)), options)
    top = layout.create_cell("pufref_leaves")
    x = 0.0
    for cell in LEAVES:
        leaf = layout.cell(cell)
        box = leaf.dbbox()
        shift = db.DCplxTrans(1.0, 0, False, x - box.left, -box.bottom)
        top.insert(db.DCellInstArray(leaf.cell_index(), shift))
        x += box.width() + GAP_UM
    return layout


def save(view, png):
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().layout().top_cell().dbbox()
    height = int(WIDTH * box.height() / box.width())
    view.save_image(str(png), WIDTH, height)
    size = png.stat().st_size
    print(f"plot_layout: {png.relative_to(ROOT)}, {WIDTH} x {height}, {size // 1024} kB")


def new_view():
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    return view


def add_layers(view):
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


def main():
    view = new_view()
    view.load_layout(str(gds_of(CORE)), False)
    add_layers(view)
    save(view, ROOT / "doc" / "core_layout.png")

    view = new_view()
    view.show_layout(row_of_leaves(), False)
    add_layers(view)
    save(view, ROOT / "doc" / "leaves_layout.png")


if __name__ == "__main__":
    main()
