"""Post script of the divide-by-two bench (benches/div2.sp)."""

from pathlib import Path

import numpy as np

import resvane_meas as rm

CIRCUIT = Path(__file__).resolve().parents[1] / "circuit" / "resvane_div2.spice"
CELL = "resvane_div2"
RUNS = {"1g5": ("1.5e9", 1.5e9), "2g14": ("2.14e9", 2.14e9), "3g0": ("3.0e9", 3.0e9)}
MAIN = "2g14"
TOL = 0.01
HYST = 0.1
TERMS = ("vgs", "vgd", "vgb", "vds")


def main():
    ap = rm.arg_parser(__doc__.splitlines()[0])
    ap.add_argument("--window-ns", type=float, default=10.0, help="steady window at the end, ns")
    ap.add_argument("--floor-mvpp", type=float, default=100.0,
                    help="least differential output swing that counts as switching, mVpp")
    ap.add_argument("--circuit", default=str(CIRCUIT), help="the block's SPICE file")
    args = ap.parse_args()
    folder = rm.run_dir(args)
    vdd = rm.supply(args)
    if not (args.window_ns > 0 and args.floor_mvpp > 0):
        raise rm.MeasError("--window-ns and --floor-mvpp must be positive")
    window = args.window_ns * 1e-9
    floor = args.floor_mvpp * 1e-3

    runs = {key: read_run(folder / f"div2_{tag}.dat", window) for key, (tag, _) in RUNS.items()}
    devices = rm.subckt_mos_devices(args.circuit, CELL)

    # dividing at each frequency
    ok = {}
    for key, (_, fin) in RUNS.items():
        t, en, vi, vq, _, clock, _ = runs[key]
        tw = t[-1] - window
        rise, k = window_rises(t, clock, tw)
        if rise.size < 2:
            raise rm.MeasError(f"div2_{RUNS[key][0]}.dat: the clock at the pins has no whole cycle")
        rm.emit(f"clk_pin_{key}_mvpp", float(rm.cycle_ptp(t, clock, k).mean()) * 1e3)
        ok[key] = True
        for name, x in (("I", vi), ("Q", vq)):
            good, why = divides(t, x, fin, t[-1] - window, floor)
            if not good:
                rm.note(f"div_{key}: {name} {why}")
                ok[key] = False
        rm.emit(f"div_{key}", 1.0 if ok[key] else 0.0)

    # figures at the main frequency
    fin = RUNS[MAIN][1]
    t, en, vi, vq, ivdd, _, iref = runs[MAIN]
    tw = t[-1] - window
    if not ok[MAIN]:
        rm.note(f"swing, quad_err_deg, t_div_ns, i_supply_ma: not dividing at {fin / 1e9:g} GHz")
    else:
        swings = {}
        for name, x in (("i", vi), ("q", vq)):
            rise, k = window_rises(t, x, tw)
            swings[name] = float(rm.cycle_ptp(t, x, k).mean()) * 1e3
            rm.emit(f"swing_{name}_mvpp", swings[name])
        rm.emit("swing_mvpp", min(swings.values()))
        phase = quadrature_phase(t, vi, vq, tw)
        rm.emit("phase_q_deg", phase)
        rm.emit("quad_err_deg", abs(90.0 - phase))
        edge = enable_edge(t, en, vdd)
        times = [start_time(t, x, fin, edge, tw) for x in (vi, vq)]
        if None in times:
            rm.note("t_div_ns: the output periods after EN never stay within 1 % of 2/f_in")
        else:
            rm.emit("t_div_ns", max(times) * 1e9)
        rise, _ = window_rises(t, vi, tw)
        current = rm.mean_over(t, ivdd, float(rise[0]), float(rise[-1]))
        if not current > 0:
            rm.note(f"i_supply_ma: mean VDDD current {current:.4g} A is not positive (sign or "
                    f"probe wrong)")
        else:
            rm.emit("i_supply_ma", current * 1e3)

    # reference pin and device voltages, main frequency
    tv, volts = read_nets(folder / "div2v.dat", devices, t[-1], tw)
    rm.emit("iref_v", rm.mean_over(tv, volts["iref"], tw, tv[-1]))
    rm.emit("iref_ua", rm.mean_over(t, iref, tw, t[-1]) * 1e6)
    stress = rm.device_voltages(tv, volts, devices, tw, tv[-1], ground=None)[CELL]
    for key in TERMS:
        rm.emit(f"{key}_max_v", stress[key][0])
    key = max(TERMS, key=lambda k: stress[k][0])
    rm.emit("vmax_v", stress[key][0])
    rm.note(f"vmax_v: |{key.upper()}| of {stress[key][1]}")


def read_run(path, window):
    cols = rm.read_wrdata(path)
    names = ["time", "en", "vi", "vq", "ivddd", "ckin", "iiref"]
    t, *rest = rm.need_columns(cols, names, path)
    t = rm.check_time(t, path)
    if t[-1] - t[0] < 2 * window:
        raise rm.MeasError(f"{path}: run of {(t[-1] - t[0]) * 1e9:.4g} ns is shorter than twice "
                           f"the {window * 1e9:g} ns window")
    return (t, *rest)


def read_nets(path, devices, t_end, tw):
    cols = rm.read_wrdata(path)
    nets = sorted({dev[k] for dev in devices for k in rm.TERMINALS} | {"iref"})
    tv, *vs = rm.need_columns(cols, ["time"] + nets, path)
    tv = rm.check_time(tv, path)
    if abs(tv[-1] - t_end) > 1e-12:
        raise rm.MeasError(f"{path}: ends at {tv[-1] * 1e9:.6g} ns, the main run at "
                           f"{t_end * 1e9:.6g} ns: not the same run")
    if tv[0] > tw:
        raise rm.MeasError(f"{path}: starts after the window")
    return tv, dict(zip(nets, vs))


def hysteresis(t, x, tw):
    return HYST * float(np.max(np.abs(x[t >= tw])))


def window_rises(t, x, tw):
    rise, k = rm.crossings(t, x, "rise", hyst=hysteresis(t, x, tw))
    keep = rise >= tw
    return rise[keep], k[keep]


def divides(t, x, fin, tw, floor):
    """(True, None) when every output period in the window is within TOL of 2/fin."""
    swing = float(np.ptp(x[t >= tw]))
    if swing < floor:
        return False, f"swings {swing * 1e3:.4g} mVpp, under the {floor * 1e3:g} mVpp floor"
    rise, _ = window_rises(t, x, tw)
    if rise.size < 4:
        return False, f"has {rise.size} rising crossings in the window"
    ratio = np.diff(rise) * fin / 2
    if np.max(np.abs(ratio - 1)) > TOL:
        return False, f"periods {ratio.min():.4g} to {ratio.max():.4g} of 2/f_in"
    return True, None


def quadrature_phase(t, vi, vq, tw):
    """Mean lag of Q behind I in degrees of the output period, rising and falling edges."""
    lags = []
    for edge in ("rise", "fall"):
        ti, _ = rm.crossings(t, vi, edge, hyst=hysteresis(t, vi, tw))
        tq, _ = rm.crossings(t, vq, edge, hyst=hysteresis(t, vq, tw))
        ti = ti[ti >= tw]
        period = (ti[-1] - ti[0]) / (ti.size - 1)
        for x in ti:
            later = tq[tq > x]
            if later.size:
                lags.append((later[0] - x) / period * 360.0)
    if len(lags) < 4:
        raise rm.MeasError("fewer than 4 edges of Q follow an edge of I in the window")
    return float(np.mean(lags))


def enable_edge(t, en, vdd):
    rise, _ = rm.crossings(t, en, "rise", level=vdd / 2)
    if rise.size == 0:
        raise rm.MeasError(f"en never rises through VDD/2 = {vdd / 2:g} V")
    return float(rise[0])


def start_time(t, x, fin, edge, tw):
    """From the enable edge to the end of the first output period after which every period
    stays within TOL of 2/fin; None if there is none."""
    rise, _ = rm.crossings(t, x, "rise", hyst=hysteresis(t, x, tw))
    rise = rise[rise > edge]
    bad = np.flatnonzero(np.abs(np.diff(rise) * fin / 2 - 1) > TOL)
    first = int(bad[-1]) + 1 if bad.size else 0
    if first >= rise.size - 1:
        return None
    return float(rise[first + 1]) - edge


if __name__ == "__main__":
    rm.main_guard(main)
