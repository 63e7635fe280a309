"""Post script of the tail noise bench (benches/tail_noise.sp): the tail alone, its output noise
current at 1 MHz and the share of each noise source, from the bench's ascii rawfile.

tail_contrib.raw holds one .noise point at 1 MHz, written with `write ... all` after `noise` in
its Noise Spectral Density plot: onoise_spectrum (A/sqrt(Hz), the output is a 1 ohm
transresistance) and one vector for each noise generator. A generator's vector is its total; the
vectors named after it with a further '.part' or '_part' are its parts (thermal, flicker) and are
not summed again. The totals must add up to onoise_spectrum squared within 2 %.

Figures (A^2/Hz): s_tail_1m, the tail's output noise current density; s_rf_1m, the filter
resistor's segments (XRF1 ... XRFn); s_s2_1m, the filter switch S2; s_mt_1m, the tail device;
s_ref_1m, the reference (the bench's sink and the tail's diode XMD).
"""

import math
import re

import resvane_meas as rm

FREQ = 1e6
RAW = "tail_contrib.raw"
GROUPS = {
    "rf": re.compile(r"\.xtail\.xrf\d+\."),
    "s2": re.compile(r"\.xtail\.xs2[np]\."),
    "mt": re.compile(r"\.xtail\.xmt\."),
    "ref": re.compile(r"\.(xsink\.|xtail\.xmd\.)"),
}


def read_raw(text, where):
    """Names and points of an ascii rawfile: ([names], [[value of each name] for each point])."""
    head, sep, body = text.partition("Values:")
    if not sep:
        raise rm.MeasError(f"{where}: no 'Values:' section")
    nvar = re.search(r"No\. Variables:\s*(\d+)", head)
    npts = re.search(r"No\. Points:\s*(\d+)", head)
    if not nvar or not npts:
        raise rm.MeasError(f"{where}: no variable or point count")
    nvar, npts = int(nvar.group(1)), int(npts.group(1))
    table = re.search(r"^Variables:\s*$(.*)", head, re.M | re.S)
    rows = [ln.split() for ln in table.group(1).strip().splitlines()] if table else []
    if len(rows) != nvar or any(len(r) < 2 for r in rows):
        raise rm.MeasError(f"{where}: {len(rows)} variable lines for {nvar} variables")
    names = [r[1] for r in rows]
    tokens = body.split()
    if len(tokens) != npts * (nvar + 1):
        raise rm.MeasError(f"{where}: {len(tokens)} values for {npts} points of {nvar} variables")
    points = []
    for p in range(npts):
        chunk = tokens[p * (nvar + 1):(p + 1) * (nvar + 1)]
        try:
            values = [float(t) for t in chunk[1:]]
        except ValueError:
            raise rm.MeasError(f"{where}: a value of point {p} is not a number") from None
        if not all(math.isfinite(v) for v in values):
            raise rm.MeasError(f"{where}: a value of point {p} is not finite")
        points.append(values)
    return names, points


def generator_totals(values):
    """{generator: density^2} of the generators' totals (not their parts)."""
    gens = {n: v for n, v in values.items()
            if n.startswith("onoise") and n != "onoise_spectrum"}
    parts = {n for n in gens for g in gens
             if n != g and (n.startswith(g + ".") or n.startswith(g + "_"))}
    return {n: v * v for n, v in gens.items() if n not in parts}


def breakdown(names, points, where, freq=FREQ):
    """The output density squared at freq and each group's share, as a dict of figures."""
    for need in ("frequency", "onoise_spectrum"):
        if need not in names:
            raise rm.MeasError(f"{where}: no vector {need}")
    col = {n: i for i, n in enumerate(names)}
    point = min(points, key=lambda p: abs(p[col["frequency"]] - freq))
    if abs(point[col["frequency"]] / freq - 1) > 0.01:
        raise rm.MeasError(f"{where}: no point within 1 % of {freq:g} Hz")
    values = {n: point[i] for n, i in col.items()}
    total = values["onoise_spectrum"] ** 2
    gens = generator_totals(values)
    if not gens or total <= 0:
        raise rm.MeasError(f"{where}: no noise generators or no output noise")
    if abs(sum(gens.values()) / total - 1) > 0.02:
        raise rm.MeasError(f"{where}: the generators add up to {sum(gens.values()):.4g}, "
                           f"the output to {total:.4g}")
    out = {"s_tail_1m": total}
    for group, pattern in GROUPS.items():
        out[f"s_{group}_1m"] = sum(v for n, v in gens.items() if pattern.search(n))
    return out


def main():
    ap = rm.arg_parser(__doc__.splitlines()[0])
    args = ap.parse_args()
    path = rm.run_dir(args) / RAW
    try:
        text = path.read_text()
    except OSError as err:
        raise rm.MeasError(f"{path}: {err.strerror}") from None
    names, points = read_raw(text, path)
    for name, value in breakdown(names, points, path).items():
        rm.emit(name, value)


if __name__ == "__main__":
    rm.main_guard(main)
