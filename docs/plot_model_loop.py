#!/usr/bin/env python3
"""The model's example loop (benches/model_loop.sp) for the docs: VCTRL and the running frequency of
the model's output against time, the 2.14 GHz reference and the lock time marked.

Reads the run's model_loop.dat, measures it with post/model_loop.py (the same figures that script
prints) and writes docs/model_loop.png. A missing or garbled file is an error (exit 1); a run that
does not lock is drawn, titled "no lock", and exits 2.

    python3 docs/plot_model_loop.py --dat build/model_loop/model_loop.dat [--out docs/model_loop.png]
"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "post"))

import model_loop as ml  # noqa: E402
import resvane_meas as rm  # noqa: E402


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--dat", required=True, help="model_loop.dat of a run of benches/model_loop.sp")
    ap.add_argument("--out", default=str(ROOT / "docs" / "model_loop.png"))
    args = ap.parse_args()
    try:
        m = ml.measure(args.dat)
    except rm.MeasError as err:
        print(f"plot_model_loop.py: error: {err}", file=sys.stderr)
        return 1
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    t0 = m["t_en"]
    fig, (ax, ax2) = plt.subplots(1, 2, figsize=(10, 3.5), dpi=72, sharex=True)
    x = (m["tm"] - t0) * 1e9
    ax.plot(x, m["f_run"] / 1e9, color="C0", lw=1,
            label=f"running frequency ({ml.SPAN * 1e9:g} ns mean)")
    ax2.plot((m["t"] - t0) * 1e9, m["vctrl"], color="C2", lw=1, label="VCTRL")
    ax.axhline(ml.F_TARGET / 1e9, color="k", lw=0.8, ls="--",
               label=f"reference {ml.F_TARGET / 1e9:g} GHz")
    if m["lock_time"] is not None:
        for a in (ax, ax2):
            a.axvline(m["lock_time"] * 1e9, color="C3", lw=1, ls=":",
                      label=f"lock (within {ml.TOL / 1e6:g} MHz): {m['lock_time'] * 1e9:.0f} ns")
        state = (f"locked at {m['f_lock'] / 1e9:.6f} GHz ({m['f_err_ppm']:+.2f} ppm), "
                 f"VCTRL {m['vctrl_final']:.4f} V")
    else:
        state = "no lock"
    ax.set_ylabel("frequency (GHz)")
    ax2.set_ylabel("VCTRL (V)")
    for a in (ax, ax2):
        a.set_xlabel("time from the enable edge (ns)")
        a.grid(alpha=0.3)
        a.legend(fontsize=8, loc="lower right")
    ax.set_xlim(x[0], (m["t"][-1] - t0) * 1e9)
    fig.suptitle("Resvane: example loop around the Verilog-A model (model, not transistors); "
                 f"made by docs/plot_model_loop.py\ncode 1, tt defaults; {state}", fontsize=10)
    fig.tight_layout()
    fig.savefig(args.out)
    return 0 if m["lock_time"] is not None else 2


if __name__ == "__main__":
    sys.exit(main())
