#!/usr/bin/env python3
"""The centre-frequency spread that the tune bench measures, for the design plane's band plan.

Reads the tune bench's figures f_b{B}_v{K}_ghz (printed by post/tune.py into each run's post.log)
from one or more signoff output folders (FOLDER/spec/tune/CORNER/post.log; the sign-off corners and
the crossings, review/crossings.toml), takes the typical corner 'tt' as the reference, and for
every other corner the mean over the points of f_corner / f_tt. The spread is the largest fall
and the largest rise of that mean:

    s_lo = 1 - min_c mean_k(f_c,k / f_tt,k),   s_hi = max_c mean_k(f_c,k / f_tt,k) - 1

    python3 design/spread.py build/review/tune_sch build/review/crossings/*

Prints one line a corner and then 'spread_lo_pct = N' and 'spread_hi_pct = N'. A folder without a
tune run, a corner without every point of tt, a garbled figure or no 'tt' is an error (exit 1).
"""

import argparse
import re
import sys
from pathlib import Path

FIG = re.compile(r"^f_(b\d+_v\d+)_ghz\s*=\s*(.*?)\s*$")


class SpreadError(Exception):
    pass


def read_points(path):
    """{point: f in GHz} from one post.log."""
    if not path.is_file():
        raise SpreadError(f"{path}: missing")
    out = {}
    for line in path.read_text().splitlines():
        m = FIG.match(line)
        if not m:
            continue
        try:
            f = float(m.group(2))
        except ValueError:
            raise SpreadError(f"{path}: unreadable figure {line!r}") from None
        if not f > 0:
            raise SpreadError(f"{path}: non-positive frequency {line!r}")
        out[m.group(1)] = f
    if not out:
        raise SpreadError(f"{path}: no f_b*_v*_ghz figure")
    return out


def collect(folders):
    """{corner: {point: f}} over the folders; a corner found twice is an error."""
    corners = {}
    for folder in folders:
        runs = sorted((Path(folder) / "spec" / "tune").glob("*/post.log"))
        if not runs:
            raise SpreadError(f"{folder}: no tune run (spec/tune/*/post.log)")
        for log in runs:
            name = log.parent.name
            if name in corners:
                raise SpreadError(f"corner {name} appears twice ({log})")
            corners[name] = read_points(log)
    return corners


def spread(corners):
    """({corner: mean ratio to tt}, s_lo, s_hi)."""
    if "tt" not in corners:
        raise SpreadError("no 'tt' run to take as the reference")
    ref = corners["tt"]
    ratios = {}
    for name, pts in corners.items():
        if name == "tt":
            continue
        missing = sorted(set(ref) - set(pts))
        if missing:
            raise SpreadError(f"corner {name} lacks {', '.join(missing)}")
        ratios[name] = sum(pts[k] / ref[k] for k in ref) / len(ref)
    if not ratios:
        raise SpreadError("only 'tt': no corner to compare")
    return ratios, 1.0 - min(ratios.values()), max(ratios.values()) - 1.0


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("folders", nargs="+", help="signoff output folders holding spec/tune/*/post.log")
    args = ap.parse_args()
    try:
        ratios, s_lo, s_hi = spread(collect(args.folders))
    except SpreadError as err:
        print(f"spread: error: {err}", file=sys.stderr)
        return 1
    for name, r in sorted(ratios.items(), key=lambda kv: kv[1]):
        print(f"# {name}: mean f / f_tt = {r:.4f} ({100 * (r - 1):+.2f} %)")
    print(f"spread_lo_pct = {100 * s_lo:.3f}")
    print(f"spread_hi_pct = {100 * s_hi:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
