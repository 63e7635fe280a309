"""Fit the tuning curves of the resvane_vco Verilog-A model (model/resvane_vco.va) to transistor runs.

Input: one run file per band code, each of `name = value` lines (lines starting with `*` are
comments), as benches/model/model_bench.py writes them from the transistor runs of one corner:
    band = B            the band code 0..3 (B0 + 2 B1); the runs are keyed by it, never by order
    vdd = V             the supply of the runs (V)
    vctrl_K = V         control voltage of point K = 0, 1, ... (V)
    f_K_hz = F          measured frequency at that point (Hz)
and optionally, for the output and reference levels (each averaged over the bands given):
    ocm_drop_v, out_vpp_v, iref_vsg_v
If the file's name carries a band tag `_b<B>` (for example fit_b2.txt), it must agree with `band`.

For each band, with s = (f_ref/f)^2 and x = VCTRL - v_mid (v_mid = vdd/2), the least-squares cubic
    s_b(x) = a0 + a1 x + a2 x^2 + a3 x^3
(at least 4 points; the bench gives 5). Output: a .model card for ngspice, resvane_vco_fit by default,
with f_ref, vdd_fit, v_mid, the window x_lo..x_hi (the lowest and highest fitted VCTRL less v_mid),
b{B}_a{0..3} and the levels if given. Every band 0..3 must be present exactly once.

    python3 model/fit.py --out card.inc fit_b0.txt fit_b1.txt fit_b2.txt fit_b3.txt
Prints the largest fit residual of each band, in % of frequency, as `fit_resid_b{B}_pct = ...`.
Missing, garbled or incomplete input exits non-zero with the reason on stderr.
"""

import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT / "post") not in sys.path:
    sys.path.insert(0, str(ROOT / "post"))

import numpy as np  # noqa: E402

import resvane_meas as rm  # noqa: E402

BANDS = 4
ORDER = 3  # cubic in x
F_REF = 2.14e9  # Hz, the carrier's centre: s is near 1 across the bands
LEVELS = {"ocm_drop_v": "vcm_drop", "out_vpp_v": "vpp_out", "iref_vsg_v": "v_ref"}


class FitError(rm.MeasError):
    """Input that cannot be fitted."""


def read_run(path):
    """One run file -> (band, vdd, vctrl array, f array in Hz, {level: value})."""
    p = Path(path)
    fig = rm.read_figures_text(p)
    if "band" not in fig:
        raise FitError(f"{p}: no 'band = ' label")
    band = fig["band"]
    if band != int(band) or not 0 <= band < BANDS:
        raise FitError(f"{p}: band = {band:g} is not a code 0..{BANDS - 1}")
    band = int(band)
    tag = re.search(r"_b(\d+)(?=[._]|$)", p.stem)
    if tag and int(tag.group(1)) != band:
        raise FitError(f"{p}: file name says band {tag.group(1)}, its label says band {band}")
    if "vdd" not in fig or not fig["vdd"] > 0:
        raise FitError(f"{p}: no positive 'vdd = ' line")
    vctrl, freq = [], []
    k = 0
    while f"vctrl_{k}" in fig or f"f_{k}_hz" in fig:
        if f"vctrl_{k}" not in fig or f"f_{k}_hz" not in fig:
            raise FitError(f"{p}: point {k} needs both vctrl_{k} and f_{k}_hz")
        vctrl.append(fig[f"vctrl_{k}"])
        freq.append(fig[f"f_{k}_hz"])
        k += 1
    known = {"band", "vdd"} | set(LEVELS) | {f"vctrl_{i}" for i in range(k)} | \
        {f"f_{i}_hz" for i in range(k)}
    extra = sorted(set(fig) - known)
    if extra:
        raise FitError(f"{p}: unknown or out-of-sequence entries {', '.join(extra)}")
    if k < ORDER + 1:
        raise FitError(f"{p}: {k} point(s), a cubic needs at least {ORDER + 1}")
    vctrl, freq = np.array(vctrl), np.array(freq)
    if np.any(freq <= 0):
        raise FitError(f"{p}: a frequency is not positive")
    if np.unique(vctrl).size != vctrl.size:
        raise FitError(f"{p}: a control voltage is repeated")
    levels = {n: fig[n] for n in LEVELS if n in fig}
    return band, fig["vdd"], vctrl, freq, levels


def fit_band(vctrl, freq, v_mid, f_ref=F_REF):
    """Least-squares cubic of s = (f_ref/f)^2 in x = vctrl - v_mid: returns [a0, a1, a2, a3]."""
    x = np.asarray(vctrl, dtype=float) - v_mid
    s = (f_ref / np.asarray(freq, dtype=float)) ** 2
    vander = np.vander(x, ORDER + 1, increasing=True)
    coef, _, rank, _ = np.linalg.lstsq(vander, s, rcond=None)
    if rank < ORDER + 1:
        raise FitError("control voltages too few or too close for a cubic")
    return coef


def model_freq(coef, x, f_ref=F_REF):
    """f = f_ref / sqrt(s(x)) inside the fitted window (the model's equation)."""
    s = np.polynomial.polynomial.polyval(np.asarray(x, dtype=float), coef)
    if np.any(s <= 0):
        raise FitError("fitted s is not positive")
    return f_ref / np.sqrt(s)


def fit_runs(paths):
    """Read the run files and fit each band. Returns a dict of the card's parameters and the
    largest residual per band (fraction of f)."""
    runs = {}
    for path in paths:
        band, vdd, vctrl, freq, levels = read_run(path)
        if band in runs:
            raise FitError(f"band {band} given twice ({runs[band][0]} and {path})")
        runs[band] = (path, vdd, vctrl, freq, levels)
    missing = [b for b in range(BANDS) if b not in runs]
    if missing:
        raise FitError(f"no run for band code(s) {', '.join(map(str, missing))}")
    vdds = {runs[b][1] for b in runs}
    if len(vdds) != 1:
        raise FitError(f"the runs are at different supplies: {sorted(vdds)}")
    vdd = vdds.pop()
    v_mid = vdd / 2
    params = {"f_ref": F_REF, "vdd_fit": vdd, "v_mid": v_mid}
    lo = min(float(runs[b][2].min()) for b in runs)
    hi = max(float(runs[b][2].max()) for b in runs)
    params["x_lo"], params["x_hi"] = lo - v_mid, hi - v_mid
    resid = {}
    for b in range(BANDS):
        _, _, vctrl, freq, _ = runs[b]
        coef = fit_band(vctrl, freq, v_mid)
        for j, a in enumerate(coef):
            params[f"b{b}_a{j}"] = float(a)
        resid[b] = float(np.max(np.abs(model_freq(coef, vctrl - v_mid) / freq - 1)))
    for name, par in LEVELS.items():
        vals = [runs[b][4][name] for b in runs if name in runs[b][4]]
        if vals:
            params[par] = float(np.mean(vals))
    return params, resid


def card_text(params, name, what):
    lines = [f"* resvane_vco model card written by model/fit.py: {what}",
             f".model {name} resvane_vco"]
    for key, val in params.items():
        lines.append(f"+ {key}={val:.12g}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("runs", nargs="+", help="one run file per band code")
    ap.add_argument("--out", required=True, help="the .model card to write")
    ap.add_argument("--name", default="resvane_vco_fit", help="model name in the card")
    ap.add_argument("--what", default="tuning curves fitted to transistor runs",
                    help="words for the card's first line (corner, source)")
    args = ap.parse_args(argv)
    params, resid = fit_runs(args.runs)
    for key, val in params.items():
        if not math.isfinite(val):
            raise FitError(f"{key} came out {val}")
    Path(args.out).write_text(card_text(params, args.name, args.what))
    for b in range(BANDS):
        rm.emit(f"fit_resid_b{b}_pct", 100 * resid[b])


if __name__ == "__main__":
    rm.main_guard(main)
