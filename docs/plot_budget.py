#!/usr/bin/env python3
"""Resvane budgets for the datasheet: the phase-noise estimate at 1 MHz by term, and the power at
the design centre by part, both at the typical corner.

Reads the pnoise bench's figures (spec/pnoise/tt) and the top bench's (spec/top/tt) from a
`signoff run signoff/resvane.toml` build folder and writes docs/budget.png. The phase-noise terms
are those post/pnoise.py prints (an estimate from .noise at the operating point, not a periodic
noise analysis); the power by part is VDD times the currents post/top.py prints: the tail's (in
the coil's centre-tap lead), the IREF pin's (the reference diode's leg) and the rest of the
macro's supply current (the buffer and its bias leg). A missing figure is an error (exit 1).

    python3 docs/plot_budget.py [--run build/signoff/resvane] [--label "extracted core, CI run"]
"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from datasheet_figures import FigureError, bench_figures, corners, need  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
TERMS = [("pn_tank_dbc", "tank loss"), ("pn_pair_dbc", "pair at f0"), ("pn_tail_dbc", "tail at 2f0"),
         ("pn_fm_ct_dbc", "centre tap (tail 1 MHz)"), ("pn_fm_vctrl_dbc", "VCTRL pin"),
         ("pn_fm_paircm_dbc", "pair common mode")]
PARTS = [("i_tail_ma", "tail"), ("i_buf_ma", "buffer and\nbias leg"), ("i_ref_ma", "reference\ndiode")]


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--run", default=str(ROOT / "build" / "signoff" / "resvane"))
    ap.add_argument("--label", default="extracted core and lumped coil, signoff run")
    args = ap.parse_args()
    try:
        pn = bench_figures(args.run, "pnoise", "tt")
        top = bench_figures(args.run, "top", "tt")
        terms = [(label, need(pn, key, "pnoise at tt")) for key, label in TERMS]
        total = need(pn, "pn1m_est_dbc", "pnoise at tt")
        vdd = dict(corners())["tt"]
        power = need(top, "power_mw", "top at tt")
        parts = [(label, vdd * need(top, key, "top at tt")) for key, label in PARTS]
    except FigureError as err:
        print(f"plot_budget.py: error: {err}", file=sys.stderr)
        return 1
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(10, 3.6), dpi=72,
                                 gridspec_kw={"width_ratios": [3, 2]})
    labels = [t[0] for t in terms] + ["sum (estimate)"]
    values = [t[1] for t in terms] + [total]
    y = range(len(values))
    a1.barh(y, [v + 160 for v in values], left=-160, color=["C0"] * len(terms) + ["C3"])
    for i, v in enumerate(values):
        a1.text(v + 0.5, i, f"{v:.1f}", va="center", fontsize=8)
    a1.set_yticks(list(y), labels, fontsize=8)
    a1.invert_yaxis()
    a1.set_xlim(-160, -100)
    a1.axvline(-110, color="k", lw=0.8, ls="--")
    a1.set_xlabel("dBc/Hz at 1 MHz (tt); dashed: the -110 limit")
    a1.set_title("Phase-noise estimate by term", fontsize=10)
    a1.grid(axis="x", alpha=0.3)
    a2.bar(range(len(parts)), [p[1] for p in parts], color="C2")
    for i, (_, p) in enumerate(parts):
        a2.text(i, p, f"{p:.2f}", ha="center", va="bottom", fontsize=8)
    a2.set_xticks(range(len(parts)), [p[0] for p in parts], fontsize=8)
    a2.set_ylabel(f"mW at {vdd:g} V")
    a2.set_title(f"Power by part (tt): {power:.2f} mW in all", fontsize=10)
    a2.grid(axis="y", alpha=0.3)
    fig.suptitle(f"Resvane budgets ({args.label}); made by docs/plot_budget.py", fontsize=10)
    fig.tight_layout()
    fig.savefig(ROOT / "docs" / "budget.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
