"""Post script of the phase-noise bench: a Leeson estimate from .noise densities, read from
pnoise.txt (lines 'name = value'; blank lines and lines starting with '*' are skipped).

Required: f0_hz (oscillation frequency), vpp_diff (differential tank swing, Vpp), rp_ohm
(differential parallel loss resistance of the tank at f0), q_tank (loaded Q), s_pair (A^2/Hz,
density of (i_n1 - i_n2)/2 of the pair at f0), s_tail (A^2/Hz, tail output noise at 2 f0).
FM terms, any number, as pairs fm_<name>_k (dF/dV at the node, Hz/V) and fm_<name>_s (noise
voltage density there at the offset, V^2/Hz); the bench gives ct (the centre tap), vctrl and paircm
(the pair's common-mode gate offset against its gate-referred common-mode noise; see
post/pnoise_ingredients.py). Other names are listed in a comment and not used.

Estimate at --offset-hz (default 1 MHz), T from the corner temperature (resvane_meas.leeson_terms):
  V0 = vpp_diff/2, X = (f0/(2 q_tank df))^2
  L_i = s_i rp^2 X / V0^2 for s_tank = 4kT/rp, s_pair, s_tail/pi^2
  L_n = k_n^2 s_n / (2 df^2) per FM node
Figures (dBc/Hz): pn1m_est_dbc (the sum), pn_tank_dbc, pn_pair_dbc, pn_tail_dbc,
pn_fm_<name>_dbc per node and pn_fm_dbc (all FM terms). This is an estimate from .noise
densities at the operating point, not a periodic noise analysis; the output says so first.
"""

import re

import resvane_meas as rm

REQUIRED = ("f0_hz", "vpp_diff", "rp_ohm", "q_tank", "s_pair", "s_tail")
FM = re.compile(r"^fm_(\w+)_([ks])$")


def estimate(val, temp_c, offset_hz=1e6, where="pnoise.txt"):
    """The estimate from the ingredients `val` ({name: value}, as pnoise.txt holds them). Returns
    (figures, notes): {name: dBc/Hz} with pn1m_est_dbc first, then the terms, and the notes."""
    missing = [n for n in REQUIRED if n not in val]
    if missing:
        raise rm.MeasError(f"{where}: missing {', '.join(missing)}")
    fm_parts = {}
    other = []
    for name, x in val.items():
        if name in REQUIRED:
            continue
        if name.startswith("fm_"):
            m = FM.match(name)
            if not m:
                raise rm.MeasError(f"{where}: {name} is not of the form fm_<name>_k or fm_<name>_s")
            fm_parts.setdefault(m.group(1), {})[m.group(2)] = x
        else:
            other.append(name)
    fm = {}
    for node, part in fm_parts.items():
        if set(part) != {"k", "s"}:
            lack = "k" if "k" not in part else "s"
            raise rm.MeasError(f"{where}: fm_{node}_{lack} missing (FM terms come in pairs)")
        fm[node] = (part["k"], part["s"])
    try:
        terms = rm.leeson_terms(val["f0_hz"], val["vpp_diff"], val["rp_ohm"], val["q_tank"],
                                val["s_pair"], val["s_tail"], temp_c, offset_hz, fm)
    except rm.MeasError as err:
        raise rm.MeasError(f"{where}: {err}") from None

    notes = [f"estimate (Leeson form) from .noise densities at the operating point, not a "
             f"periodic noise analysis; offset {offset_hz:g} Hz, T = {temp_c:g} C"]
    if other:
        notes.append(f"not used: {', '.join(other)}")
    fm_total = sum(terms["fm"].values())
    total = terms["tank"] + terms["pair"] + terms["tail"] + fm_total
    figures = {"pn1m_est_dbc": rm.dbc(total)}
    for name in ("tank", "pair", "tail"):
        if terms[name] > 0:
            figures[f"pn_{name}_dbc"] = rm.dbc(terms[name])
        else:
            notes.append(f"pn_{name}_dbc: zero density, no term")
    for node, x in terms["fm"].items():
        if x > 0:
            figures[f"pn_fm_{node}_dbc"] = rm.dbc(x)
        else:
            notes.append(f"pn_fm_{node}_dbc: zero term")
    if fm_total > 0:
        figures["pn_fm_dbc"] = rm.dbc(fm_total)
    else:
        notes.append("pn_fm_dbc: no FM term given" if not fm else "pn_fm_dbc: FM terms are zero")
    return figures, notes


def main():
    ap = rm.arg_parser(__doc__.splitlines()[0])
    ap.add_argument("--offset-hz", type=float, default=1e6, help="offset frequency, Hz")
    args = ap.parse_args()
    folder = rm.run_dir(args)
    temp_c = rm.temperature(args)
    path = folder / "pnoise.txt"
    figures, notes = estimate(rm.read_figures_text(path), temp_c, args.offset_hz, where=path)
    for text in notes:
        rm.note(text)
    for name, v in figures.items():
        rm.emit(name, v)


if __name__ == "__main__":
    rm.main_guard(main)
