"""Counts the via cuts of the core's or the divider's supply network in the GDS that Magic writes.

The cut counts behind the supply leads of circuit/resvane_vco.spice and the current-density tables
of docs/layout.md come from this script (make supply-cuts, make div2-supply-cuts). Each array is a
box (um, the block's frame) and a cut layer; the count is every cut of that layer inside the box,
through the hierarchy.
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

# the divider (layout/div2.tcl): the master's side is listed, the slave's is its mirror image
ARRAYS_DIV2 = [
    ("vddd_bus_via4_left", "via4", -42.5, -28.9, -39.1, -24.9),
    ("vddd_rail_via4_left", "via4", -42.5, 44.7, -39.1, 48.7),
    ("vddd_load_head_via3_left", "via3", -9.7, 44.9, -8.3, 47.1),
    ("vddd_load_head_via2_left", "via2", -9.7, 44.9, -8.3, 47.1),
    ("vddd_load_head_via1_left", "via1", -9.7, 44.9, -8.3, 47.1),
    ("vssd_hold_switch_via1_left", "via1", -14.9, 2.15, -8.5, 3.8),
    ("vssd_hold_switch_via2_left", "via2", -14.9, 2.15, -8.5, 3.8),
    ("vssd_hold_switch_via3_left", "via3", -14.9, 2.15, -8.5, 3.8),
    ("vssd_track_switch_via1_left", "via1", -5.9, 2.15, -2.7, 3.8),
    ("vssd_track_switch_via2_left", "via2", -5.9, 2.15, -2.7, 3.8),
    ("vssd_track_switch_via3_left", "via3", -5.9, 2.15, -2.7, 3.8),
    ("vssd_axis_via4", "via4", -2.5, 0.3, 2.5, 3.8),
]
BLOCKS = {"core": ("build/layout/resvane_core.gds", ARRAYS),
          "div2": ("build/layout_div2/resvane_div2.gds", ARRAYS_DIV2)}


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
    ap.add_argument("--block", choices=sorted(BLOCKS), default="core")
    ap.add_argument("--gds", help="default: the block's GDS under build/")
    args = ap.parse_args(argv)
    gds, arrays = BLOCKS[args.block]
    rows = count(args.gds or gds, mirrored(arrays))
    empty = [name for name, _, n in rows if n == 0]
    for name, layer, n in rows:
        print(f"{name:28s} {layer:5s} {n:5d}")
    if empty:
        sys.exit(f"count_cuts: no cut in {', '.join(empty)}: the layout moved, or the GDS is not the {args.block}'s")


if __name__ == "__main__":
    main()
