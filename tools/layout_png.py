"""Picture of a drawn block: python3 tools/layout_png.py GDS PNG [--width PIXELS]."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# IHP layers shown: wells, active, poly, emitter window, poly resistor, metals and MIM. Implants, markers, cuts and
# the PCells' text stay hidden so that the wiring reads.
SHOWN = {(31, 0), (32, 0), (1, 0), (5, 0), (33, 0), (128, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0),
         (126, 0), (134, 0)}


def properties():
    kit = os.environ.get("PDK_ROOT")
    path = Path(kit or "/nonexistent") / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if not path.is_file():
        raise SystemExit(f"no layer properties at {path}: set PDK_ROOT")
    return path


def render(gds, png, width):
    if not Path(gds).is_file():
        raise SystemExit(f"no layout at {gds}")
    layout = db.Layout()
    layout.read(str(gds))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SystemExit(f"{gds} has {len(tops)} top cells, not one")

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties()))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    for node in view.each_layer():
        node.visible = (node.source_layer, node.source_datatype) in SHOWN

    box = tops[0].dbbox()
    height = max(1, round(width * box.height() / box.width()))
    view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))
    view.save_image_with_options(str(png), width, height, 0, 0, 0, db.DBox(), False)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1200)
    options = parser.parse_args(arguments)
    render(options.gds, options.png, options.width)


if __name__ == "__main__":
    sys.exit(main())
