"""Counts the via cuts of the core's supply network in the GDS that `make layout` writes.

The cut counts behind the supply leads of circuit/resvane_vco.spice and the current-density table
of docs/layout.md come from this script (make supply-cuts). Each array is a box (um, the core's
frame) and a cut layer; the count is every cut of that layer inside the box, through the hierarchy.
"""

import argparse
import sys

CUT_LAYERS = {"mcon": (67, 44), "via1": (68, 44), "via2": (69, 44), "via3": (70, 44),
              "via4": (71, 44)}

# name, cut layer, x1, y1, x2, y2 (um); a name ending in _left has an equal mirror on the right
ARRAYS = [
    ("vdd_tail_pad_via3_left", "via3", -54.3, 82.0, -27.0, 86.5),
    ("vdd_tail_pad_via2_left", "via2", -54.3, 82.0, -27.0, 86.5),
    ("vdd_tail_bus_via1", "via1", -27.0, 82.0, 27.0, 86.5),
    ("vdd_strap_via4_left", "via4", -54.3, 0.0, -34.0, 86.5),
    ("vdd_buf_riser_via3_left", "via3", -22.5, 0.0, -18.0, 4.0),
    ("vdd_buf_rail_via2_left", "via2", -22.5, 10.0, -18.0, 11.5),
    ("vdd_buf_load_via1_left", "via1", -23.0, 13.5, -21.0, 15.5),
    ("vss_pair_band_via1_row2", "via1", -10.2, 130.08, 10.2, 131.48),
    ("vss_pair_band_via1_row1", "via1", -10.2, 137.38, 10.2, 138.78),
    ("vss_pair_pad_via2_left", "via2", -9.6, 129.0, -4.6, 139.0),
    ("vss_pair_pad_via3_left", "via3", -9.6, 129.0, -4.6, 139.0),
    ("vss_pair_pad_via4_left", "via4", -9.6, 128.0, -4.6, 143.5),
    ("vss_buf_bar_via1", "via1", -9.5, 15.5, 9.5, 16.2),
    ("vss_buf_bar_via2", "via2", -2.0, 15.5, 2.0, 16.2),
    ("vss_axis_via3", "via3", -1.8, 4.5, 1.8, 9.8),
    ("vss_axis_via4", "via4", -1.8, 4.5, 1.8, 9.8),
]


def mirrored(arrays):
    """The arrays with each _left one followed by its mirror image about x = 0 (_right)."""
    out = []
    for name, layer, x1, y1, x2, y2 in arrays:
        out.append((name, layer, x1, y1, x2, y2))
        if name.endswith("_left"):
            out.append((name[:-5] + "_right", layer, -x2, y1, -x1, y2))
    return out


def count(gds, arrays):
    import klayout.db as db
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    dbu = layout.dbu
    result = []
    for name, layer, x1, y1, x2, y2 in arrays:
        cuts = db.Region(top.begin_shapes_rec(layout.layer(*CUT_LAYERS[layer])))
        box = db.Region(db.Box(round(x1 / dbu), round(y1 / dbu), round(x2 / dbu), round(y2 / dbu)))
        result.append((name, layer, (cuts & box).count()))
    return result


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--gds", default="build/layout/resvane_core.gds")
    args = ap.parse_args(argv)
    rows = count(args.gds, mirrored(ARRAYS))
    empty = [name for name, _, n in rows if n == 0]
    for name, layer, n in rows:
        print(f"{name:28s} {layer:5s} {n:5d}")
    if empty:
        sys.exit(f"count_cuts: no cut in {', '.join(empty)}: the layout moved, or the GDS is not the core's")


if __name__ == "__main__":
    main()
