#!/usr/bin/env python3
"""Resvane start-up transient for the datasheet: the tank's differential voltage and the tail
current from the enable edge, at the design centre and at the slowest start-up point.

Reads top.dat and post.log of two top-bench runs of a `signoff run signoff/resvane.toml` build
folder: spec/top/tt (band code 1, VCTRL = VDD/2, the main_tt row's point) and
spec/top/ss_hot_band_3_vc_0 (band code 3, VCTRL = 0.2 V, the start-up row's worst point in the
runs so far), and writes docs/startup.png. The marked t90 is the figure post/top.py printed for
that run. A missing run, column or figure is an error (exit 1).

    python3 docs/plot_startup.py [--run build/signoff/resvane] [--label "extracted core, CI run"]
"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "post"))

import resvane_meas as rm  # noqa: E402

sys.path.insert(0, str(ROOT / "docs"))

from datasheet_figures import FigureError, bench_figures, need  # noqa: E402

RUNS = [("tt", "tt, code 1, VCTRL = VDD/2"),
        ("ss_hot_band_3_vc_0", "ss_hot (1.08 V, 70 C), code 3, VCTRL = 0.2 V")]


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--run", default=str(ROOT / "build" / "signoff" / "resvane"))
    ap.add_argument("--label", default="extracted core and lumped coil, top bench of a signoff run")
    args = ap.parse_args()
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(2, len(RUNS), figsize=(10, 4.6), dpi=72, sharex=True,
                             gridspec_kw={"height_ratios": [2, 1]})
    for j, (name, title) in enumerate(RUNS):
        folder = Path(args.run) / "spec" / "top" / name
        try:
            cols = rm.read_wrdata(folder / "top.dat")
            t, en, tank, itail = rm.need_columns(cols, ["time", "en", "tank", "itail"],
                                                 folder / "top.dat")
        except rm.MeasError as err:
            raise SystemExit(f"plot_startup.py: {err}") from None
        vdd = float(en.max())
        t_en = rm.crossings(t, en, "rise", level=vdd / 2)[0]
        if t_en.size == 0:
            raise SystemExit(f"plot_startup.py: {folder}: EN never rises")
        t0 = t_en[-1]
        try:
            t90 = need(bench_figures(args.run, "top", name), "t90_ns", f"top at {name}")
        except FigureError as err:
            raise SystemExit(f"plot_startup.py: {err}") from None
        x = (t - t0) * 1e9
        ax = axes[0, j]
        tp, ep = rm.half_cycle_envelope(t, tank)
        ax.fill_between((tp - t0) * 1e9, -ep, ep, color="C0", alpha=0.35, lw=0)
        ax.plot(x, tank, lw=0.3, color="C0")
        ax.axvline(t90, color="C3", lw=1, ls="--", label=f"t90 = {t90:.1f} ns")
        ax.axvline(0, color="k", lw=0.8)
        ax.set_title(title, fontsize=10)
        ax.set_xlim(-5, 60)
        ax.set_ylabel("TP - TN (V)")
        ax.legend(fontsize=8, loc="lower right")
        ax.grid(alpha=0.3)
        ax2 = axes[1, j]
        ax2.plot(x, rm.running_mean(t, itail, 1e-9) * 1e3, lw=1, color="C2")
        ax2.set_ylabel("tail, 1 ns mean (mA)")
        ax2.set_xlabel("time from the enable edge (ns)")
        ax2.grid(alpha=0.3)

    fig.suptitle(f"Resvane start-up from EN ({args.label}); made by docs/plot_startup.py",
                 fontsize=10)
    fig.tight_layout()
    fig.savefig(ROOT / "docs" / "startup.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
