#!/usr/bin/env python3
"""Resvane datasheet tables: the figures of one `signoff run signoff/resvane.toml`, per corner.

Reads the figures that each bench run printed (post.log of a deck bench, command.log of the model
bench) from a build folder (default build/signoff/resvane) and prints, in markdown, the tables
that docs/datasheet.md quotes: tuning ends and Kvco per band, the top bench's figures at the
design centre (frequency, swing, power and current by part, the supply leads' drop, IREF levels, disabled current, device
voltages), start-up at the row's points, the model's error per band, and the figure of merit.
Derived figures (Kvco per band, figure of merit) are computed here; every other number is
printed as the bench printed it. A missing run or figure is an error (exit 1).

    python3 docs/datasheet_figures.py [--run build/signoff/resvane]
"""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
BANDS = 4
POINTS = 5
BLOCKS = ("pair", "tail", "var", "bank", "buf")


class FigureError(Exception):
    """A run or a figure that the tables need is missing or unreadable."""


def read_log(path):
    """{name: value} from the 'name = number' lines of a post.log or command.log. Comment lines
    ('#') and lines of other forms (ngspice's own output in a command log) are skipped; a figure
    whose value is not a finite number, or that is printed twice, is an error."""
    p = Path(path)
    if not p.is_file():
        raise FigureError(f"{p} is missing")
    out = {}
    for line in p.read_text(errors="replace").splitlines():
        if line.lstrip().startswith("#"):
            continue
        m = LINE.match(line)
        if not m:
            continue
        try:
            x = float(m[2])
        except ValueError:
            raise FigureError(f"{p}: {m[1]} = {m[2]!r} is not a number") from None
        if not math.isfinite(x):
            raise FigureError(f"{p}: {m[1]} is not finite")
        if m[1] in out:
            raise FigureError(f"{p}: {m[1]} printed twice")
        out[m[1]] = x
    if not out:
        raise FigureError(f"{p} holds no figure")
    return out


def bench_figures(run, bench, point):
    """The figures of one run: a deck bench's post.log with what the deck printed itself in
    run.log (as signoff reads both), or a command bench's command.log. A figure printed in both
    logs is an error."""
    folder = Path(run) / "spec" / bench / point
    if (folder / "post.log").is_file():
        figs = read_log(folder / "post.log")
        if (folder / "run.log").is_file():
            try:
                deck = read_log(folder / "run.log")
            except FigureError as err:
                if "holds no figure" not in str(err):
                    raise
                deck = {}
            both = sorted(set(figs) & set(deck))
            if both:
                raise FigureError(f"{folder}: {', '.join(both)} printed by the deck and the post script")
            figs.update(deck)
        return figs
    if (folder / "command.log").is_file():
        return read_log(folder / "command.log")
    raise FigureError(f"{folder}: no post.log or command.log")


def need(figs, name, where):
    if name not in figs:
        raise FigureError(f"{where}: no figure {name}")
    return figs[name]


def corners():
    """(name, vdd) of each corner, from the locked limits."""
    lock = tomllib.loads((ROOT / "signoff" / "resvane.limits.toml").read_text())
    return [(c["name"], float(c["vdd"])) for c in lock["corner"]]


def vctrl_points(vdd, n=POINTS):
    """VCTRL of the tune bench's points: 0.2 + K/(n-1) (VDD - 0.4)."""
    return [0.2 + k / (n - 1) * (vdd - 0.4) for k in range(n)]


def kvco_per_band(f_ghz, vctrl):
    """Largest |df/dVCTRL| between neighbouring points of each band, MHz/V.
    f_ghz: {band: [f at each VCTRL point]} in GHz; vctrl: the points in V, rising."""
    out = {}
    for b, f in sorted(f_ghz.items()):
        if len(f) != len(vctrl) or len(f) < 2:
            raise FigureError(f"band {b}: {len(f)} frequencies for {len(vctrl)} control voltages")
        out[b] = max(abs(f[k + 1] - f[k]) * 1e3 / (vctrl[k + 1] - vctrl[k])
                     for k in range(len(f) - 1))
    return out


def fom_dbc(pn_dbc, f0_hz, p_mw, offset_hz=1e6):
    """Figure of merit of an oscillator, dB: -L(df) + 20 log10(f0/df) - 10 log10(P / 1 mW)."""
    if not (f0_hz > 0 and p_mw > 0 and offset_hz > 0):
        raise FigureError("figure of merit needs a positive f0, power and offset")
    return -pn_dbc + 20 * math.log10(f0_hz / offset_hz) - 10 * math.log10(p_mw)


def tune_table(run):
    rows = ["| Corner | Code | f at 0.2 V (GHz) | f at VDD - 0.2 V (GHz) | Kvco max (MHz/V) | covers 2.11-2.17 |",
            "|---|---|---|---|---|---|"]
    for name, vdd in corners():
        figs = bench_figures(run, "tune", name)
        where = f"tune at {name}"
        f = {b: [need(figs, f"f_b{b}_v{k}_ghz", where) for k in range(POINTS)] for b in range(BANDS)}
        kv = kvco_per_band(f, vctrl_points(vdd))
        for b in range(BANDS):
            lo, hi = min(f[b]), max(f[b])
            covers = "yes" if lo <= 2.11 and hi >= 2.17 else "no"
            rows.append(f"| {name} | {b} | {f[b][0]:.4f} | {f[b][-1]:.4f} | {kv[b]:.0f} | {covers} |")
    return "\n".join(rows)


TOP = [("fosc_ghz", "f (GHz)", ".4f"), ("tank_mvpp", "tank (mVpp)", ".0f"),
       ("div_in_mvpp", "divider input (mVpp)", ".0f"), ("power_mw", "power (mW)", ".2f"),
       ("i_tail_ma", "tail (mA)", ".2f"), ("i_buf_ma", "buffer and bias leg (mA)", ".2f"),
       ("supply_drop_mv", "supply drop, VDD and VSS leads (mV)", ".2f"),
       ("i_ref_ma", "IREF pin (mA)", ".3f"), ("iref_on_v", "IREF enabled (V)", ".3f"),
       ("iref_off_v", "IREF disabled (V)", ".3f"), ("idd_off_ua", "VDD disabled (uA)", ".1f"),
       ("t90_ns", "t90 (ns)", ".1f")]


def top_table(run):
    cs = corners()
    rows = ["| Figure | " + " | ".join(f"{n} ({v:g} V)" for n, v in cs) + " |",
            "|---|" + "---|" * len(cs)]
    figs = {n: bench_figures(run, "top", n) for n, _ in cs}
    for key, label, fmt in TOP:
        rows.append(f"| {label} | " + " | ".join(
            format(need(figs[n], key, f"top at {n}"), fmt) for n, _ in cs) + " |")
    return "\n".join(rows)


def stress_table(run):
    cs = corners()
    rows = ["| Block | largest of | " + " | ".join(n for n, _ in cs) + " |",
            "|---|---|" + "---|" * len(cs)]
    figs = {n: bench_figures(run, "top", n) for n, _ in cs}
    for blk in BLOCKS:
        for v in ("vgs", "vgd", "vgb", "vds"):
            key = f"{v}_max_{blk}_v"
            rows.append(f"| {blk} | \\|{v.upper()}\\| | " + " | ".join(
                f"{need(figs[n], key, f'top at {n}'):.2f}" for n, _ in cs) + " |")
    return "\n".join(rows)


STARTUP_POINTS = [(0, 0), (0, 1), (3, 0), (3, 1)]


def top_points(corner):
    """The top bench's runs at a corner in a signoff run: the design centre (the main rows') and
    the start-up row's four points."""
    return [corner] + [f"{corner}_band_{b}_vc_{v}" for b, v in STARTUP_POINTS]


def worst_point(values):
    """(value, point) of the largest value; values: [(point, value)], in any order."""
    if not values:
        raise FigureError("no values to pick the largest from")
    point, value = max(values, key=lambda pv: pv[1])
    return value, point


def stress_worst_table(run):
    cs = corners()
    rows = ["| Block | " + " | ".join(n for n, _ in cs) + " |", "|---|" + "---|" * len(cs)]
    figs = {p: bench_figures(run, "top", p) for n, _ in cs for p in top_points(n)}
    for blk in BLOCKS + ("all",):
        key = "vmax_v" if blk == "all" else f"vmax_{blk}_v"
        cells = []
        for n, _ in cs:
            v, p = worst_point([(p, need(figs[p], key, f"top at {p}")) for p in top_points(n)])
            where = "centre" if p == n else p[len(n) + 1:].replace("band_", "code ").replace("_vc_", ", vc ")
            cells.append(f"{v:.2f} ({where})")
        rows.append(f"| {blk} | " + " | ".join(cells) + " |")
    return "\n".join(rows)


NOTE = re.compile(r"^#\s*([A-Za-z_]\w*):\s*(.+?)\s*$")
POINT = re.compile(r"_band_(\d+(?:\.\d*)?)_(?:.*_)?vc_(\d+(?:\.\d*)?)")
RAMP = re.compile(r"_tramp_([0-9.]+(?:e[+-]?\d+)?)(?:_|$)")


def is_powerup(point):
    """Whether a top run's folder name is a power-up (tramp > 0), which prints only its start-up
    figures and no device voltages."""
    m = RAMP.search(point)
    return bool(m) and float(m[1]) > 0


def read_notes(path):
    """{name: text} of the '# name: text' lines of a post.log (post/top.py names the device and
    terminals behind each vmax figure there)."""
    p = Path(path)
    if not p.is_file():
        raise FigureError(f"{p} is missing")
    out = {}
    for line in p.read_text(errors="replace").splitlines():
        m = NOTE.match(line)
        if m:
            out[m[1]] = m[2]
    return out


def point_corner(point, names):
    """The corner of a top run's folder name: the longest corner name that the folder is, or
    starts with followed by '_band_' (signoff run: ff_band_0_vc_1; signoff sim:
    x_ff_1v32_cold_band_0.0_vc_1.0_vdd_1.32). None when no corner fits."""
    best = None
    for n in names:
        if point == n or point.startswith(n + "_band_"):
            if best is None or len(n) > len(best):
                best = n
    return best


def point_label(point):
    m = POINT.search(point)
    if not m:
        return "centre"
    return f"code {float(m[1]):g}, vc {float(m[2]):g}"


def stress_device_rows(runs, names):
    """The largest device voltage of each corner over every top run found under the runs'
    spec/top folders but the power-ups: [(corner, value, device note, point label)], in the order
    of `names`. Each corner needs at least one run, and each run its vmax_v with the note naming
    the device."""
    found = {n: [] for n in names}
    for run in runs:
        top = Path(run) / "spec" / "top"
        if not top.is_dir():
            raise FigureError(f"{top}: no top runs")
        for folder in sorted(top.iterdir()):
            corner = point_corner(folder.name, names)
            if corner is None or not (folder / "post.log").is_file() or is_powerup(folder.name):
                continue
            figs = read_log(folder / "post.log")
            value = need(figs, "vmax_v", f"top at {folder.name}")
            note = read_notes(folder / "post.log").get("vmax_v")
            if note is None:
                raise FigureError(f"{folder}: no note names the device behind vmax_v")
            found[corner].append((folder.name, value, note))
    rows = []
    for n in names:
        if not found[n]:
            raise FigureError(f"no top run at {n}")
        value, point = worst_point([(p, v) for p, v, _ in found[n]])
        note = next(t for p, v, t in found[n] if p == point)
        rows.append((n, value, note, point_label(point)))
    return rows


def crossing_names():
    conf = tomllib.loads((ROOT / "review" / "crossings.toml").read_text())
    return [c["name"] for c in conf.get("corner", [])]


def stress_device_table(run, review=()):
    names = [n for n, _ in corners()]
    rows = stress_device_rows([run], names)
    if review:
        rows += stress_device_rows(review, crossing_names())
    out = ["| Corner | Largest (V) | Device and terminals | Point |", "|---|---|---|---|"]
    for n, v, note, where in rows:
        cell = note.replace("|", "\\|")
        out.append(f"| {n} | {v:.3f} | {cell} | {where} |")
    return "\n".join(out)


PN_TARGETS_MHZ = (2110, 2140, 2170)


def pn_review_run(review, name):
    """The one review folder (make review-pn-crossings) holding a pnoise run at crossing `name`."""
    hits = [r for r in review if (Path(r) / "spec" / "pnoise" / name).is_dir()]
    if len(hits) != 1:
        raise FigureError(f"pnoise at {name}: {len(hits)} review folders hold it, one needed")
    return hits[0]


def pn_points_table(run, review=()):
    """The phase-noise estimate at each corner's three carrier points (the pnoise command bench):
    code, VCTRL, frequency and estimate at each, and the worst, which the bench prints as
    pn1m_est_dbc. A worst that is not the highest of the three is an error. With review folders,
    every crossing of review/crossings.toml follows the corners."""
    head = ["| Corner | code | " + " | ".join(f"{t} MHz: VCTRL (V), f (GHz), estimate (dBc/Hz)"
                                             for t in PN_TARGETS_MHZ) + " | worst (dBc/Hz) |",
            "|---|---|" + "---|" * (len(PN_TARGETS_MHZ) + 1)]
    rows = []
    where_run = [(n, run) for n, _ in corners()]
    if review:
        where_run += [(n, pn_review_run(review, n)) for n in crossing_names()]
    for n, src in where_run:
        figs = bench_figures(src, "pnoise", n)
        where = f"pnoise at {n}"
        cells, ests = [], []
        for t in PN_TARGETS_MHZ:
            est = need(figs, f"pn_f{t}_dbc", where)
            ests.append(est)
            cells.append(f"{need(figs, f'pn_f{t}_vctrl_v', where):.3f}, "
                         f"{need(figs, f'pn_f{t}_f_ghz', where):.4f}, {est:.2f}")
        worst = need(figs, "pn1m_est_dbc", where)
        if not math.isclose(worst, max(ests), abs_tol=0.005):
            raise FigureError(f"{where}: pn1m_est_dbc {worst} is not the worst point ({max(ests)})")
        rows.append(f"| {n} | {need(figs, 'pn_code', where):.0f} | " + " | ".join(cells)
                    + f" | {worst:.2f} |")
    return "\n".join(head + rows)


def startup_head(more=""):
    """The header row of a table over the start-up row's four points, with more columns after."""
    return ("| Corner | " + " | ".join(f"code {b}, VCTRL {'0.2 V' if v == 0 else 'VDD - 0.2 V'}"
                                     for b, v in STARTUP_POINTS) + " |" + more)


def startup_table(run):
    cs = corners()
    pts = STARTUP_POINTS
    rows = [startup_head(), "|---|" + "---|" * len(pts)]
    for n, _ in cs:
        cells = []
        for b, v in pts:
            point = f"{n}_band_{b}_vc_{v}"
            cells.append(f"{need(bench_figures(run, 'top', point), 't90_ns', point):.1f}")
        rows.append(f"| {n} | " + " | ".join(cells) + " |")
    return "\n".join(rows)


POWERUP_RAMPS = ("1e-08", "1e-06")  # the startup_powerup row's supply ramps, as signoff names them


def powerup_table(run):
    """t90_pu_ns of the startup_powerup row at each corner and start-up point, after the 10 ns
    and the 1 us ramp, and the lowest end level (pu_end_pct) over the corner's runs."""
    pts = STARTUP_POINTS
    rows = [startup_head(" end of run (% of steady) |"), "|---|" + "---|" * (len(pts) + 1)]
    for n, _ in corners():
        cells, ends = [], []
        for b, v in pts:
            t90 = []
            for ramp in POWERUP_RAMPS:
                point = f"{n}_band_{b}_bdrive_1_sink_1_tramp_{ramp}_vc_{v}"
                figs = bench_figures(run, "top", point)
                t90.append(need(figs, "t90_pu_ns", point))
                ends.append(need(figs, "pu_end_pct", point))
            cells.append(" / ".join(f"{x:.1f}" for x in t90))
        rows.append(f"| {n} | " + " | ".join(cells) + f" | {min(ends):.1f} |")
    return "\n".join(rows)


def model_table(run):
    rows = ["| Corner | " + " | ".join(f"code {b} (%)" for b in range(BANDS))
            + " | largest, check points (%) | largest, fit points (%) |",
            "|---|" + "---|" * (BANDS + 2)]
    for n, _ in corners():
        figs = bench_figures(run, "model", n)
        where = f"model at {n}"
        cells = [f"{need(figs, f'err_b{b}_pct', where):.3f}" for b in range(BANDS)]
        cells += [f"{need(figs, 'freq_err_pct', where):.3f}", f"{need(figs, 'fit_err_pct', where):.3f}"]
        rows.append(f"| {n} | " + " | ".join(cells) + " |")
    return "\n".join(rows)


def fom_line(run):
    pn = bench_figures(run, "pnoise", "tt")
    top = bench_figures(run, "top", "tt")
    f0 = need(pn, "pni_f0_hz", "pnoise at tt")
    est = need(pn, "pn1m_est_dbc", "pnoise at tt")
    p = need(top, "power_mw", "top at tt")
    return (f"Figure of merit (estimate): {fom_dbc(est, f0, p):.1f} dB from the phase-noise "
            f"estimate {est:.2f} dBc/Hz at 1 MHz, f0 {f0 / 1e9:.4f} GHz (pnoise at tt) and "
            f"{p:.2f} mW (top at tt)")


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--run", default=str(ROOT / "build" / "signoff" / "resvane"))
    ap.add_argument("--only", choices=["tune", "top", "stress", "stress_worst", "stress_device",
                                       "startup", "powerup", "model", "fom", "pn_points"],
                    help="print one table")
    ap.add_argument("--review", action="append", default=[],
                    help="a signoff sim folder of runs at the crossings: top (make review-stress) for "
                         "stress_device, pnoise (make review-pn-crossings) for pn_points")
    args = ap.parse_args()
    parts = {"tune": tune_table, "top": top_table, "stress": stress_table,
             "stress_worst": stress_worst_table,
             "stress_device": lambda run: stress_device_table(run, args.review),
             "startup": startup_table, "powerup": powerup_table, "model": model_table,
             "fom": fom_line,
             "pn_points": lambda run: pn_points_table(run, args.review)}
    try:
        for key, fn in parts.items():
            if args.only in (None, key):
                print(f"<!-- {key}: printed by docs/datasheet_figures.py from {args.run} -->")
                print(fn(args.run))
                print()
    except FigureError as err:
        print(f"datasheet_figures.py: error: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
