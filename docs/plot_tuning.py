#!/usr/bin/env python3
"""Resvane tuning curves for the datasheet: f against VCTRL, every band code, every corner.

Reads the tune bench's figures (f_b{B}_v{K}_ghz, printed by post/tune.py into each run's post.log)
from a `signoff run signoff/resvane.toml` build folder, the corners' supplies from the locked
limits, and writes docs/tuning.png. VCTRL = 0.2 + (K/4)(VDD - 0.4) as in benches/tune.sp.

    python3 docs/plot_tuning.py [--run build/signoff/resvane] [--label "schematic, CI run"]

A missing corner, point or file is an error (exit 1): the plot shows every point or none.
"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from datasheet_figures import (BANDS, POINTS, FigureError, bench_figures, corners,  # noqa: E402
                               need, vctrl_points)

ROOT = Path(__file__).resolve().parents[1]
CARRIER = (2.11, 2.17)


def read_points(run, name):
    try:
        figs = bench_figures(run, "tune", name)
        return {(b, k): need(figs, f"f_b{b}_v{k}_ghz", f"tune at {name}")
                for b in range(BANDS) for k in range(POINTS)}
    except FigureError as err:
        raise SystemExit(f"plot_tuning.py: {err}") from None


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--run", default=str(ROOT / "build" / "signoff" / "resvane"))
    ap.add_argument("--label", default="schematic, tune bench in signoff run")
    args = ap.parse_args()
    run = Path(args.run)
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    cs = corners()
    fig, axes = plt.subplots(1, len(cs), figsize=(14, 3.6), dpi=80, sharey=True)
    for ax, (name, vdd) in zip(axes, cs):
        f = read_points(run, name)
        vc = vctrl_points(vdd)
        ax.axhspan(*CARRIER, color="#cfe8cf")
        for b in range(BANDS):
            ax.plot(vc, [f[(b, k)] for k in range(POINTS)], "o-", ms=3, label=f"code {b}")
        ax.set_title(f"{name} ({vdd:g} V)", fontsize=10)
        ax.set_xlabel("VCTRL (V)")
        ax.grid(alpha=0.3)
    axes[0].set_ylabel("f (GHz)")
    axes[0].legend(fontsize=7, loc="upper left")
    fig.suptitle(f"Resvane tuning curves, 2.11-2.17 GHz shaded ({args.label}); made by docs/plot_tuning.py",
                 fontsize=10)
    fig.tight_layout()
    fig.savefig(ROOT / "docs" / "tuning.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
