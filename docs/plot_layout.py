#!/usr/bin/env python3
"""Resvane's drawn core as a small PNG for the datasheet (docs/layout.png).

Reads the GDS that `make layout` has Magic write (build/layout/resvane_core.gds), draws it with the
kit's KLayout layer colours, fully expanded, and writes the picture. Run with the Python that has
the klayout module ($PYTHON_EXE here):

    $PYTHON_EXE docs/plot_layout.py [--gds build/layout/resvane_core.gds] [--out docs/layout.png]

A missing GDS, cell or layer-properties file is an error (exit 1).
"""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--gds", default=str(ROOT / "build" / "layout" / "resvane_core.gds"))
    ap.add_argument("--cell", default="resvane_core")
    ap.add_argument("--out", default=str(ROOT / "docs" / "layout.png"))
    ap.add_argument("--width", type=int, default=800, help="picture width in pixels")
    args = ap.parse_args()
    try:
        import klayout.db as db
        import klayout.lay as lay
    except ImportError:
        sys.exit("plot_layout: no klayout module in this Python; run it with $PYTHON_EXE")
    gds = Path(args.gds)
    lyp = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    for p in (gds, lyp):
        if not p.is_file():
            sys.exit(f"plot_layout: {p} is missing")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(lyp))
    layout = view.cellview(0).layout()
    cell = layout.cell(args.cell)
    if cell is None:
        sys.exit(f"plot_layout: no cell {args.cell} in {gds}")
    view.select_cell(cell.cell_index(), 0)
    view.max_hier()
    box = cell.dbbox()
    view.zoom_box(box.enlarged(db.DVector(0.02 * box.width(), 0.02 * box.height())))
    height = max(200, int(args.width * box.height() / box.width()))
    view.save_image(args.out, args.width, height)
    print(f"plot_layout: {args.out}, {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
