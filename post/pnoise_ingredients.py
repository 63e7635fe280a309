"""First post script of the phase-noise bench: reduces the bench's raw files to the ingredients
of the estimate and writes them to pnoise.txt, which post/pnoise.py then turns into the estimate;
it also prints the pushing figures of the datasheet.

Reads, from the run folder (ngspice wrdata files, benches/pnoise.sp):
  pn_tran0.dat    time tank ct     steady oscillation at the centre point
  pn_tranp.dat    time tank ct     the same with +DI injected into the centre tap
  pn_trann.dat    time tank ct     the same with -DI
  pn_tranvp.dat   time tank ct     the centre point with VCTRL + DV
  pn_tranvn.dat   time tank ct     the centre point with VCTRL - DV
  pn_trandp.dat   time tank ct vdd the centre point with the macro's supply pin raised (+20 mV)
  pn_trandn.dat   time tank ct vdd the same, lowered (-20 mV)
  pn_trancp.dat   time tank ct     the centre point with a common-mode gate offset +dV on the pair
  pn_trancn.dat   time tank ct     the same with -dV
  pn_ac.dat       frequency zm_re zm_im zp_re zp_im   Z of the macro and of the pair alone
  pn_npair.dat    frequency s_pair    density of (i1 - i2)/2 of the pair, A^2/Hz
  pn_ntail.dat    frequency s_tail    the tail's output noise current, A^2/Hz
  pn_nvctrl.dat   frequency s_vctrl   noise voltage at the VCTRL pin, V^2/Hz
  pn_npaircm.dat  frequency s_paircm  density of i1 + i2 of the held pair copy, A^2/Hz
  pn_paircm.txt   'name = value' lines: the common-mode gate offset's bookkeeping (below)

Each transient is measured over its last --cycles whole cycles (rising zero crossings of tank):
  f = mean frequency, vpp = mean cycle peak-to-peak of tank, vct (and vdd) = time mean of ct (of
  vdd) over those cycles.
The tank at the operating point (Y = 1/Z), at the resonance f_r where Im(Y_macro) crosses zero:
  G_tank = Re(Y_macro - Y_pair),  rp = 1/G_tank,
  Q = (w_r / (2 G_tank)) * dIm(Y_macro)/dw   (for a parallel RLC, dB/dw = 2C at w_r, so Q = w_r C / G)
The FM terms:
  centre tap:  k_ct = (f_p - f_n) / (vct_p - vct_n)       Hz/V
               z_ct = (vct_p - vct_n) / (2 DI)             ohm (the tap's impedance in oscillation)
               s_ct = s_tail(offset) * z_ct^2              V^2/Hz (the tail's noise current on the tap)
  VCTRL:       k_vc = (f(+DV) - f(-DV)) / (2 DV),  s_vc = s_vctrl(offset)
  pair common mode (the pair's own 1 MHz noise at constant tail current):
               k_cm = (f_cp - f_cn) / (dv_p - dv_n)        Hz/V
               s_cm = s_paircm(offset) / (gm1 + gm2)^2     V^2/Hz
    dv is the gate offset each run applied, read back from the simulator: the deck sets each pair
    device's delvto to its netlisted value minus dv (a gate offset of +dv, as a +dv source in series
    with the gate would give), so dv = delvto as netlisted - delvto in the run; a positive k_cm means
    that raising both gates (V_GS up at the same tail current) raises f. s_cm is the density of the
    common-mode gate voltage (v1 + v2)/2 that the two devices' independent drain noises i1, i2 make
    when each is referred to its own gate (v_i = i_i / gm_i): with equal devices, density
    S_d / (2 gm^2) = S_(i1+i2) / (gm1 + gm2)^2, the drain noise of both over the common-mode
    transconductance gm1 + gm2, both from the held pair copy at the operating point (.noise, op).
    The run fails unless pn_paircm.txt shows that the offset went into the pair: for the extracted
    core's devices a_ and b_, width x m and length equal the pair copy's (c_w, c_l); drain and
    gate sit on the tank nodes at the end of each nudged run (a: vds = tp, vgs = tn; b: vds = tn,
    vgs = tp; within 20 mV); both devices got the same offset in each run, and the reset gave the
    netlisted delvto back.
Densities are read at f0 (pair), 2 f0 (tail) and the offset (FM), log-log interpolated.
Writes pnoise.txt (f0_hz, vpp_diff, rp_ohm, q_tank, s_pair, s_tail, fm_ct_k, fm_ct_s, fm_vctrl_k,
fm_vctrl_s, fm_paircm_k, fm_paircm_s) and prints the same as figures with the prefix pni_, with
pni_z_ct_ohm, pni_s_paircm_i (A^2/Hz, i1 + i2 at the offset) and pni_gm_paircm (S, gm1 + gm2).

Pushing (datasheet figures, printed, not used by the estimate):
  push_i_mhz_ma  = (f_p - f_n) / (2 DI)            in MHz/mA: the frequency's change per current
                   injected at the centre tap (the tail's current raised at constant mirror bias)
  push_vdd_mhz_v = (f_dp - f_dn) / (vdd_dp - vdd_dn)   in MHz/V: the macro's supply pin alone moved
                   (every other pin and the bench's loads on their own sources)
"""

import math
from pathlib import Path

import numpy as np

import resvane_meas as rm

TRANS = ("pn_tran0", "pn_tranp", "pn_trann", "pn_tranvp", "pn_tranvn", "pn_trancp", "pn_trancn")
SUPPLY_TRANS = ("pn_trandp", "pn_trandn")
NET_TOL = 0.02  # V: a pair device's terminal against the tank node it must sit on
DVT_TOL = 1e-6  # V: delvto read back against the value set (the deck prints 10 digits)
PAIRCM = (["a_w", "a_l", "a_m", "a_dvt0", "b_w", "b_l", "b_m", "b_dvt0"]
          + [f"{r}_{n}" for r in "pn" for n in ("a_dvt", "b_dvt", "a_vds", "a_vgs", "b_vds", "b_vgs",
                                               "tp", "tn")]
          + ["r_a_dvt", "r_b_dvt", "c_gm1", "c_gm2", "c_w", "c_l"])


def steady(path, cycles, extra=()):
    """(f, vpp, vct, *means) over the last `cycles` whole cycles of a transient file; `extra` names
    further columns whose time means over the same cycles follow."""
    cols = rm.read_wrdata(path)
    t, tank, ct, *more = rm.need_columns(cols, ["time", "tank", "ct", *extra], path)
    t = rm.check_time(t, path)
    tc, k = rm.crossings(t, tank, "rise")
    if len(tc) < cycles + 1:
        raise rm.MeasError(f"{path}: {len(tc)} rising crossings, {cycles + 1} needed: no steady oscillation")
    tc, k = tc[-(cycles + 1):], k[-(cycles + 1):]
    f = rm.mean_frequency(tc)
    vpp = float(np.mean(rm.cycle_ptp(t, tank, k)))
    vct = rm.mean_over(t, ct, tc[0], tc[-1])
    return (f, vpp, vct, *(rm.mean_over(t, x, tc[0], tc[-1]) for x in more))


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


def pair_cm(path):
    """The common-mode gate offset's bookkeeping (pn_paircm.txt) checked; returns (dv_p, dv_n,
    gm1 + gm2): the offsets of the +dV and -dV runs (V, as gate offsets) and the pair copy's
    common-mode transconductance (S)."""
    v = rm.read_figures_text(path)
    missing = [n for n in PAIRCM if n not in v]
    if missing:
        raise rm.MeasError(f"{path}: missing {', '.join(missing)}")
    for dev, name in (("a", "pair device a (drain TP)"), ("b", "pair device b (drain TN)")):
        width, length = v[f"{dev}_w"] * v[f"{dev}_m"], v[f"{dev}_l"]
        if not (abs(width - v["c_w"]) <= 0.01 * v["c_w"] and abs(length - v["c_l"]) <= 1e-3 * v["c_l"]):
            raise rm.MeasError(f"{path}: {name} is {width * 1e6:.4g} um / {length * 1e6:.4g} um, the pair "
                               f"is {v['c_w'] * 1e6:.4g} um / {v['c_l'] * 1e6:.4g} um: not a pair device")
        if abs(v[f"r_{dev}_dvt"] - v[f"{dev}_dvt0"]) > DVT_TOL:
            raise rm.MeasError(f"{path}: {name}'s delvto was not restored after the nudged runs")
    dv = {}
    for run in "pn":
        for dev, drain, gate in (("a", "tp", "tn"), ("b", "tn", "tp")):
            vds, vgs = v[f"{run}_{dev}_vds"], v[f"{run}_{dev}_vgs"]
            if abs(vds - v[f"{run}_{drain}"]) > NET_TOL or abs(vgs - v[f"{run}_{gate}"]) > NET_TOL:
                raise rm.MeasError(f"{path}: pair device {dev} has vds = {vds:.4g} V, "
                                   f"vgs = {vgs:.4g} V, the tank {drain} = {v[f'{run}_{drain}']:.4g} V, "
                                   f"{gate} = {v[f'{run}_{gate}']:.4g} V: drain and gate are not on "
                                   f"{drain.upper()} and {gate.upper()}")
        da = v["a_dvt0"] - v[f"{run}_a_dvt"]
        db = v["b_dvt0"] - v[f"{run}_b_dvt"]
        if abs(da - db) > DVT_TOL:
            raise rm.MeasError(f"{path}: the two pair devices got different offsets ({da:.6g} V, "
                               f"{db:.6g} V): not a common-mode offset")
        dv[run] = 0.5 * (da + db)
    if not abs(dv["p"] - dv["n"]) >= 1e-3:
        raise rm.MeasError(f"{path}: the gate offsets of the two runs differ by "
                           f"{dv['p'] - dv['n']:.3g} V: the offset did not reach the pair")
    if not (v["c_gm1"] > 0 and v["c_gm2"] > 0):
        raise rm.MeasError(f"{path}: the pair copy's gm is not positive")
    return dv["p"], dv["n"], v["c_gm1"] + v["c_gm2"]


def ingredients(folder, cycles=12, di=2e-4, dv=0.01, offset_hz=1e6):
    """The estimate's ingredients from the raw files in `folder`. Returns (values, extra): values
    as pnoise.txt holds them, extra the further figures (pni_z_ct_ohm, pni_s_paircm_i,
    pni_gm_paircm, push_i_mhz_ma, push_vdd_mhz_v)."""
    folder = Path(folder)
    if cycles < 2 or not di > 0 or not dv > 0 or not offset_hz > 0:
        raise rm.MeasError("--cycles must be 2 or more and --di, --dv, --offset-hz positive")
    m = {name: steady(folder / f"{name}.dat", cycles) for name in TRANS}
    m.update({name: steady(folder / f"{name}.dat", cycles, ["vdd"]) for name in SUPPLY_TRANS})
    f0, vpp, _ = m["pn_tran0"]
    (fp, _, vp), (fn, _, vn) = m["pn_tranp"], m["pn_trann"]
    if vp == vn:
        raise rm.MeasError("the centre-tap nudge did not move the tap's mean voltage")
    k_ct = (fp - fn) / (vp - vn)
    z_ct = abs(vp - vn) / (2 * di)
    k_vc = (m["pn_tranvp"][0] - m["pn_tranvn"][0]) / (2 * dv)
    dv_p, dv_n, gm_cm = pair_cm(folder / "pn_paircm.txt")
    k_cm = (m["pn_trancp"][0] - m["pn_trancn"][0]) / (dv_p - dv_n)
    (fdp, _, _, vdp), (fdn, _, _, vdn) = m["pn_trandp"], m["pn_trandn"]
    if not abs(vdp - vdn) >= 1e-3:
        raise rm.MeasError(f"the supply runs differ by {vdp - vdn:.3g} V in VDD: no supply nudge")
    push_i = (fp - fn) / (2 * di) * 1e-9      # Hz/A -> MHz/mA
    push_vdd = (fdp - fdn) / (vdp - vdn) * 1e-6   # Hz/V -> MHz/V
    rp, q = tank(folder / "pn_ac.dat")
    s_pair = density_at(folder / "pn_npair.dat", "s_pair", f0)
    s_tail = density_at(folder / "pn_ntail.dat", "s_tail", 2 * f0)
    s_tail_off = density_at(folder / "pn_ntail.dat", "s_tail", offset_hz)
    s_vc = density_at(folder / "pn_nvctrl.dat", "s_vctrl", offset_hz)
    s_icm = density_at(folder / "pn_npaircm.dat", "s_paircm", offset_hz)
    values = {
        "f0_hz": f0, "vpp_diff": vpp, "rp_ohm": rp, "q_tank": q, "s_pair": s_pair, "s_tail": s_tail,
        "fm_ct_k": k_ct, "fm_ct_s": s_tail_off * z_ct ** 2, "fm_vctrl_k": k_vc, "fm_vctrl_s": s_vc,
        "fm_paircm_k": k_cm, "fm_paircm_s": s_icm / gm_cm ** 2,
    }
    for name, v in values.items():
        if not math.isfinite(v):
            raise rm.MeasError(f"{name} came out {v}")
    extra = {"pni_z_ct_ohm": z_ct, "pni_s_paircm_i": s_icm, "pni_gm_paircm": gm_cm,
             "push_i_mhz_ma": push_i, "push_vdd_mhz_v": push_vdd}
    return values, extra


def write_ingredients(folder, values):
    lines = ["* Ingredients of the phase-noise estimate, written by post/pnoise_ingredients.py"]
    lines += [f"{name} = {v:.9g}" for name, v in values.items()]
    (Path(folder) / "pnoise.txt").write_text("\n".join(lines) + "\n")


def main():
    ap = rm.arg_parser(__doc__.splitlines()[0])
    ap.add_argument("--cycles", type=int, default=12, help="whole cycles measured per transient")
    ap.add_argument("--di", type=float, default=2e-4, help="current nudge into the centre tap, A")
    ap.add_argument("--dv", type=float, default=0.01, help="VCTRL nudge, V")
    ap.add_argument("--offset-hz", type=float, default=1e6, help="offset frequency, Hz")
    args = ap.parse_args()
    folder = rm.run_dir(args)
    values, extra = ingredients(folder, args.cycles, args.di, args.dv, args.offset_hz)
    write_ingredients(folder, values)
    for name, v in values.items():
        rm.emit(f"pni_{name}", v)
    for name, v in extra.items():
        rm.emit(name, v)


if __name__ == "__main__":
    rm.main_guard(main)
