#!/usr/bin/env python3
"""The divider's start from EN for its datasheet section: I and Q at 2.14 GHz in, tt and ss_hot."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "post"))

import resvane_meas as rm  # noqa: E402

CORNERS = [("tt", "tt (1.2 V, 27 C)"), ("ss_hot", "ss_hot (1.08 V, 70 C)")]


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--run", default=str(ROOT / "build" / "signoff" / "resvane_div2"),
                    help="a signoff run folder of signoff/resvane_div2.toml")
    ap.add_argument("--label", default="schematic, signoff run", help="where the curves come from")
    ap.add_argument("--out", default=str(ROOT / "docs" / "div2_start.png"))
    args = ap.parse_args()

    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        sys.exit("plot_div2.py: matplotlib is not installed (pip install matplotlib)")

    fig, axes = plt.subplots(len(CORNERS), 1, figsize=(7, 4.6), sharex=True)
    for ax, (corner, title) in zip(axes, CORNERS):
        folder = Path(args.run) / "spec" / "div2" / corner
        cols = rm.read_wrdata(folder / "div2_2.14e9.dat")
        t, en, vi, vq = rm.need_columns(cols, ["time", "en", "vi", "vq"], folder)
        figures = read_figures(folder / "post.log")
        if "t_div_ns" not in figures:
            sys.exit(f"plot_div2.py: {folder / 'post.log'} has no t_div_ns")
        edge = float(rm.crossings(t, en, "rise", level=0.5 * en.max())[0][0])
        keep = (t > edge - 1e-9) & (t < edge + 8e-9)
        ns = (t[keep] - edge) * 1e9
        ax.plot(ns, vi[keep] * 1e3, lw=1, label="IP - IN")
        ax.plot(ns, vq[keep] * 1e3, lw=1, label="QP - QN")
        ax.axvline(0, color="k", lw=0.6)
        ax.axvline(figures["t_div_ns"], color="r", lw=0.8, ls="--",
                   label=f"t_div = {figures['t_div_ns']:.2f} ns")
        ax.set_ylabel("mV")
        ax.set_title(title, fontsize=9)
        ax.legend(fontsize=7, loc="upper right")
        ax.grid(alpha=0.3)
    axes[-1].set_xlabel("time from EN (ns)")
    fig.suptitle(f"resvane_div2 from EN, 2.14 GHz in ({args.label})", fontsize=10)
    fig.tight_layout()
    fig.savefig(args.out, dpi=90)


def read_figures(path):
    lines = Path(path).read_text().splitlines()
    pairs = [line.split("=") for line in lines if "=" in line and not line.startswith("#")]
    return {name.strip(): float(value) for name, value in pairs}


if __name__ == "__main__":
    main()
