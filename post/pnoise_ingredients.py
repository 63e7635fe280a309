"""First post script of the phase-noise bench: reduces the bench's raw files to the ingredients
of the estimate and writes them to pnoise.txt, which post/pnoise.py then turns into the estimate.

Reads, from the run folder (ngspice wrdata files, benches/pnoise.sp):
  pn_tran0.dat    time tank ct     steady oscillation at the centre point
  pn_tranp.dat    time tank ct     the same with +DI injected into the centre tap
  pn_trann.dat    time tank ct     the same with -DI
  pn_tranvp.dat   time tank ct     the centre point with VCTRL + DV
  pn_tranvn.dat   time tank ct     the centre point with VCTRL - DV
  pn_ac.dat       frequency zm_re zm_im zp_re zp_im   Z of the macro and of the pair alone
  pn_npair.dat    frequency s_pair    density of (i1 - i2)/2 of the pair, A^2/Hz
  pn_ntail.dat    frequency s_tail    the tail's output noise current, A^2/Hz
  pn_nvctrl.dat   frequency s_vctrl   noise voltage at the VCTRL pin, V^2/Hz

Each transient is measured over its last --cycles whole cycles (rising zero crossings of tank):
  f = mean frequency, vpp = mean cycle peak-to-peak of tank, vct = time mean of ct over those cycles.
The tank at the operating point (Y = 1/Z), at the resonance f_r where Im(Y_macro) crosses zero:
  G_tank = Re(Y_macro - Y_pair),  rp = 1/G_tank,
  Q = (w_r / (2 G_tank)) * dIm(Y_macro)/dw   (for a parallel RLC, dB/dw = 2C at w_r, so Q = w_r C / G)
The FM terms:
  centre tap:  k_ct = (f_p - f_n) / (vct_p - vct_n)       Hz/V
               z_ct = (vct_p - vct_n) / (2 DI)             ohm (the tap's impedance in oscillation)
               s_ct = s_tail(offset) * z_ct^2              V^2/Hz (the tail's noise current on the tap)
  VCTRL:       k_vc = (f(+DV) - f(-DV)) / (2 DV),  s_vc = s_vctrl(offset)
Densities are read at f0 (pair), 2 f0 (tail) and the offset (FM), log-log interpolated.
Writes pnoise.txt (f0_hz, vpp_diff, rp_ohm, q_tank, s_pair, s_tail, fm_ct_k, fm_ct_s, fm_vctrl_k,
fm_vctrl_s) and prints the same as figures with the prefix pni_.
"""

import math

import numpy as np

import resvane_meas as rm

TRANS = ("pn_tran0", "pn_tranp", "pn_trann", "pn_tranvp", "pn_tranvn")


def steady(path, cycles):
    """(f, vpp, vct) over the last `cycles` whole cycles of a transient file."""
    cols = rm.read_wrdata(path)
    t, tank, ct = rm.need_columns(cols, ["time", "tank", "ct"], path)
    t = rm.check_time(t, path)
    tc, k = rm.crossings(t, tank, "rise")
    if len(tc) < cycles + 1:
        raise rm.MeasError(f"{path}: {len(tc)} rising crossings, {cycles + 1} needed: no steady oscillation")
    tc, k = tc[-(cycles + 1):], k[-(cycles + 1):]
    f = rm.mean_frequency(tc)
    vpp = float(np.mean(rm.cycle_ptp(t, tank, k)))
    vct = rm.mean_over(t, ct, tc[0], tc[-1])
    return f, vpp, vct


def density_at(path, name, fq):
    """A noise density column read at frequency fq, linear in log f and log density."""
    cols = rm.read_wrdata(path)
    f, s = rm.need_columns(cols, ["frequency", name], path)
    if f.size < 2 or np.any(np.diff(f) <= 0):
        raise rm.MeasError(f"{path}: frequency is not strictly increasing")
    if not f[0] <= fq <= f[-1]:
        raise rm.MeasError(f"{path}: {fq:.4g} Hz is outside the sweep {f[0]:.4g} .. {f[-1]:.4g} Hz")
    if np.any(s <= 0):
        raise rm.MeasError(f"{path}: a density is not positive")
    return float(np.exp(np.interp(math.log(fq), np.log(f), np.log(s))))


def tank(path):
    """(rp, q) of the tank at the operating point, from Z of the macro and of the pair alone."""
    cols = rm.read_wrdata(path)
    (f,) = rm.need_columns(cols, ["frequency"], path)
    zm, zp = rm.need_complex(cols, "zm", path), rm.need_complex(cols, "zp", path)
    _, fr, _, g_tank = rm.excess_gain(f, zm, zp)
    b = np.imag(1.0 / zm)
    k = int(np.searchsorted(f, fr)) - 1
    if k < 0 or k + 1 >= f.size:
        raise rm.MeasError(f"{path}: the resonance lies at the end of the sweep")
    db_dw = (b[k + 1] - b[k]) / (2 * math.pi * (f[k + 1] - f[k]))
    q = 2 * math.pi * fr * db_dw / (2 * g_tank)
    return 1.0 / g_tank, q


def main():
    ap = rm.arg_parser(__doc__.splitlines()[0])
    ap.add_argument("--cycles", type=int, default=12, help="whole cycles measured per transient")
    ap.add_argument("--di", type=float, default=2e-4, help="current nudge into the centre tap, A")
    ap.add_argument("--dv", type=float, default=0.01, help="VCTRL nudge, V")
    ap.add_argument("--offset-hz", type=float, default=1e6, help="offset frequency, Hz")
    args = ap.parse_args()
    folder = rm.run_dir(args)
    if args.cycles < 2 or not args.di > 0 or not args.dv > 0 or not args.offset_hz > 0:
        raise rm.MeasError("--cycles must be 2 or more and --di, --dv, --offset-hz positive")
    m = {name: steady(folder / f"{name}.dat", args.cycles) for name in TRANS}
    f0, vpp, _ = m["pn_tran0"]
    (fp, _, vp), (fn, _, vn) = m["pn_tranp"], m["pn_trann"]
    if vp == vn:
        raise rm.MeasError("the centre-tap nudge did not move the tap's mean voltage")
    k_ct = (fp - fn) / (vp - vn)
    z_ct = abs(vp - vn) / (2 * args.di)
    k_vc = (m["pn_tranvp"][0] - m["pn_tranvn"][0]) / (2 * args.dv)
    rp, q = tank(folder / "pn_ac.dat")
    s_pair = density_at(folder / "pn_npair.dat", "s_pair", f0)
    s_tail = density_at(folder / "pn_ntail.dat", "s_tail", 2 * f0)
    s_tail_off = density_at(folder / "pn_ntail.dat", "s_tail", args.offset_hz)
    s_vc = density_at(folder / "pn_nvctrl.dat", "s_vctrl", args.offset_hz)
    values = {
        "f0_hz": f0, "vpp_diff": vpp, "rp_ohm": rp, "q_tank": q, "s_pair": s_pair, "s_tail": s_tail,
        "fm_ct_k": k_ct, "fm_ct_s": s_tail_off * z_ct ** 2, "fm_vctrl_k": k_vc, "fm_vctrl_s": s_vc,
    }
    for name, v in values.items():
        if not math.isfinite(v):
            raise rm.MeasError(f"{name} came out {v}")
    lines = ["* Ingredients of the phase-noise estimate, written by post/pnoise_ingredients.py"]
    lines += [f"{name} = {v:.9g}" for name, v in values.items()]
    (folder / "pnoise.txt").write_text("\n".join(lines) + "\n")
    for name, v in values.items():
        rm.emit(f"pni_{name}", v)
    rm.emit("pni_z_ct_ohm", z_ct)


if __name__ == "__main__":
    rm.main_guard(main)
