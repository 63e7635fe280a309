"""Post script of the top bench: the macro started from EN, read from top.dat.

Columns (found by name): time (s), en (V, EN pin), tank (V, TP - TN), divin (V, OUTP - OUTN at
the divider's clock input), divout (V, differential output of the divide-by-two), ivdd (A, drawn
from the macro's VDD pin, positive when drawn), vdd (V, that pin), itail (A, the tail's current
into the coil's centre tap).

Figures, all over the last --window-ns (default 30 ns) of the run:
  fosc_ghz     mean frequency of tank from its rising zero crossings
  tank_mvpp    mean over tank cycles of (max - min) of tank
  div_in_mvpp  mean over tank cycles of (max - min) of divin, printed only while divout's
               frequency is within 1 % of fosc/2 (the divider divides by two)
  t90_ns       the last enable edge (en rising through VDD/2) to 90 % of the settled tank
               envelope, printed only when the run ends settled (resvane_meas.startup_t90)
  i90_ns       the last enable edge to the 1 ns running mean of itail reaching 90 % of its mean
               over the window: the tail's enable ramp
  power_mw     mean(vdd) * mean(ivdd) over the whole tank cycles of the window, in mW
fosc_ghz, div_in_mvpp and power_mw need an oscillation: tank_mvpp at least --floor-mvpp
(default 200 mVpp), the same floor that t90 needs.
"""

import resvane_meas as rm

DIV_TOL = 0.01  # divout's frequency within 1 % of fosc/2 counts as dividing by two
DIV_HYST = 0.1  # divout's crossings need a swing beyond 10 % of its peak in the window


def main():
    ap = rm.arg_parser(__doc__.splitlines()[0])
    ap.add_argument("--window-ns", type=float, default=30.0, help="measurement window, ns")
    ap.add_argument("--floor-mvpp", type=float, default=200.0,
                    help="least differential tank swing that counts as oscillating, mVpp")
    args = ap.parse_args()
    folder = rm.run_dir(args)
    vdd_nominal = rm.supply(args)
    if not (args.window_ns > 0 and args.floor_mvpp > 0):
        raise rm.MeasError("--window-ns and --floor-mvpp must be positive")
    path = folder / "top.dat"
    cols = rm.read_wrdata(path)
    t, en, tank, divin, divout, ivdd, vdd, itail = rm.need_columns(
        cols, ["time", "en", "tank", "divin", "divout", "ivdd", "vdd", "itail"], path)
    t = rm.check_time(t, path)
    window = args.window_ns * 1e-9
    floor_pp = args.floor_mvpp * 1e-3
    if t[-1] - t[0] < window:
        raise rm.MeasError(f"{path}: run of {(t[-1] - t[0]) * 1e9:.4g} ns is shorter than the "
                           f"{args.window_ns:g} ns window")
    tw = t[-1] - window

    rise, k = rm.crossings(t, tank, "rise")
    keep = rise >= tw
    rise, k = rise[keep], k[keep]
    oscillating = False
    if rise.size < 2:
        rm.note(f"tank_mvpp, fosc_ghz, div_in_mvpp, power_mw: {rise.size} rising zero "
                f"crossing(s) of tank in the last {args.window_ns:g} ns, no whole cycle")
    else:
        tank_pp = float(rm.cycle_ptp(t, tank, k).mean())
        oscillating = tank_pp >= floor_pp
        if oscillating:
            rm.emit("fosc_ghz", rm.mean_frequency(rise) / 1e9)
        else:
            rm.note(f"fosc_ghz, div_in_mvpp, power_mw: tank swing {tank_pp * 1e3:.4g} mVpp is "
                    f"under the {args.floor_mvpp:g} mVpp floor, no oscillation")
        rm.emit("tank_mvpp", tank_pp * 1e3)

    if oscillating:
        fosc = rm.mean_frequency(rise)
        in_w = t >= tw
        hyst = DIV_HYST * float(max(abs(divout[in_w].max()), abs(divout[in_w].min())))
        drise, _ = rm.crossings(t, divout, "rise", hyst=hyst)
        drise = drise[drise >= tw]
        if drise.size < 2:
            rm.note(f"div_in_mvpp: divout has {drise.size} rising crossing(s) in the window, "
                    f"the divider does not run")
        else:
            fdiv = rm.mean_frequency(drise)
            if abs(fdiv / (fosc / 2) - 1) <= DIV_TOL:
                rm.emit("div_in_mvpp", float(rm.cycle_ptp(t, divin, k).mean()) * 1e3)
            else:
                rm.note(f"div_in_mvpp: divout runs at {fdiv / 1e9:.5g} GHz = fosc/"
                        f"{fosc / fdiv:.4g}, not fosc/2")

    en_rise, _ = rm.crossings(t, en, "rise", level=vdd_nominal / 2)
    if en_rise.size == 0:
        rm.note(f"t90_ns: en never rises through VDD/2 = {vdd_nominal / 2:g} V, no enable edge")
    else:
        t_edge = float(en_rise[-1])
        t90, why = rm.startup_t90(t, tank, t_edge, window, floor_pp)
        if t90 is None:
            rm.note(f"t90_ns: {why}")
        else:
            rm.emit("t90_ns", t90 * 1e9)
        i90, why = rm.ramp_t90(t, itail, t_edge, window)
        if i90 is None:
            rm.note(f"i90_ns: {why}")
        else:
            rm.emit("i90_ns", i90 * 1e9)

    if oscillating:
        ta, tb = float(rise[0]), float(rise[-1])
        i_mean = rm.mean_over(t, ivdd, ta, tb)
        v_mean = rm.mean_over(t, vdd, ta, tb)
        if not i_mean > 0:
            rm.note(f"power_mw: mean ivdd {i_mean:.4g} A is not positive (current drawn from "
                    f"VDD counts positive): sign or probe wrong")
        elif not v_mean > 0:
            rm.note(f"power_mw: mean vdd {v_mean:.4g} V is not positive: probe wrong")
        else:
            rm.emit("power_mw", v_mean * i_mean * 1e3)


if __name__ == "__main__":
    rm.main_guard(main)
