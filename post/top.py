"""Post script of the top bench: the macro started from EN, read from top.dat and topv.dat.

top.dat, columns found by name: time (s), en (V, EN pin), tank (V, TP - TN), divin (V, OUTP - OUTN
at the divider's clock input), divout (V, differential output of the divide-by-two), ivdd (A,
drawn from the macro's VDD pin, positive when drawn), vdd (V, that pin), vddc and vssc (V, the
core's own VDD and VSS nodes inside the macro, behind the series resistance of the macro's supply
wiring; the macro's VSS pin is the bench's ground), itail (A, the tail's current into the coil's
centre tap), iiref (A, the IREF pin's current, out of the pin into the bench's reference sink,
read by a 0 V source in series).
topv.dat: time and the voltage (V) of every net of the core's MOS devices over the end of the run,
each under its net's name in the extracted core (lower case: the core's ports, ``ibuf``, and the
blocks' inner nets ``x<block>_<net>``). Its vdd and vss are the core's own nodes (vddc and vssc of
top.dat), not the macro's pins, and no net is taken as 0 V. The devices and their terminals come
from the schematic (--circuit, default circuit/: resvane_core.spice and the block files it
instantiates, resvane_meas.mos_devices); a net with no column is an error.

Figures over the last --window-ns (default 30 ns) of the run:
  fosc_ghz     mean frequency of tank from its rising zero crossings
  tank_mvpp    mean over tank cycles of (max - min) of tank
  div_in_mvpp  mean over tank cycles of (max - min) of divin, printed only while divout's
               frequency is within 1 % of fosc/2 (the divider divides by two)
  t90_ns       the last enable edge (en rising through VDD/2) to 90 % of the settled tank
               envelope, printed only when the run ends settled (resvane_meas.startup_t90)
  i90_ns       the last enable edge to the 1 ns running mean of itail reaching 90 % of its mean
               over the window: the tail's enable ramp
  power_mw     mean(vdd) * mean(ivdd) over the whole tank cycles of the window, in mW
  supply_drop_mv
               mean of (vdd - vddc) + vssc over those cycles, in mV: the drop in the macro's VDD
               wiring plus the rise in its VSS wiring; not printed when either mean is negative
               (probe or sign wrong)
  i_tail_ma    mean itail over those cycles: the tail device's current through the tank and the
               pair
  i_ref_ma     mean iiref over those cycles: the reference diode's current, which the IREF pin
               passes to the sink (drawn from VDD through the diode)
  i_buf_ma     mean ivdd - i_tail - i_ref over those cycles: the rest of the VDD pin's current, the
               buffer (its tail current through the load resistors) and its bias leg (XMB), with the
               enable logic and the bank's inverters (leakage only while steady)
  iref_on_v    mean voltage of the IREF pin (from topv.dat)
  vgs_max_<block>_v, vgd_max_<block>_v, vgb_max_<block>_v, vds_max_<block>_v
               largest |V_GS|, |V_GD|, |V_GB| and |V_DS| over the samples of the window and over
               the MOS devices of each block (pair, tail, var, bank, buf: the core's instances)
  vmax_<block>_v the largest of the four; vmax_v the largest over the blocks (a comment names the
               device and the terminals of each)
Figures from the rest of the run:
  idd_off_ua   mean ivdd over the 4 ns that end 0.5 ns before the first enable edge (EN low since
               the start): the disabled supply current, the reference's 100 uA through its
               diode included; printed only if settled there (the two halves' means within 1 %
               + 50 nA) and the run starts at least 4.5 ns before the edge
Printed only when EN falls after its first rise (the deck's toff > 0):
  toff_ns      EN falling through VDD/2 to the 1 ns running mean of itail falling below 10 % of
               its mean over the window (--window-ns) before that edge
  idd_dis_ua   mean ivdd from 400 ns after EN falls to 0.5 ns before it rises again (or to the
               end of the run), at least 50 ns of it: the disabled supply current after
               turn-off; printed only if settled there (as idd_off_ua)
fosc_ghz, div_in_mvpp, power_mw, supply_drop_mv and the three currents need an oscillation:
tank_mvpp at least --floor-mvpp (default 200 mVpp), the same floor that t90 needs.

A power-up run (--tramp, default $SIGNOFF_TRAMP, positive) prints only these, from top.dat (the
power-up) and topref.dat (time and tank of the steady reference run, the macro started at its DC
operating point with EN high):
  tank_ref_mvpp  the reference's settled amplitude over its last --window-ns (settled_amplitude,
                 the floor and the 2 % test of t90), differential peak to peak
  t90_pu_ns      the enable edge of the power-up to the time from which the tank envelope stays at
                 or above 90 % of that amplitude up to the end of the run (resvane_meas.hold_time)
  pu_end_pct     the power-up's mean envelope over its last --window-ns, in % of that amplitude
"""

import os
from pathlib import Path

import resvane_meas as rm

DIV_TOL = 0.01  # divout's frequency within 1 % of fosc/2 counts as dividing by two
DIV_HYST = 0.1  # divout's crossings need a swing beyond 10 % of its peak in the window
CIRCUIT = Path(__file__).resolve().parents[1] / "circuit"
IREF = "iref"  # the IREF pin's net in topv.dat (iref_on_v)
TERMS = ("vgs", "vgd", "vgb", "vds")
OFF_SPAN = 4e-9  # idd_off: mean over 4 ns ...
OFF_GAP = 0.5e-9  # ... ending 0.5 ns before the enable edge (idd_dis: before EN rises again)
DIS_DELAY = 400e-9  # idd_dis: from 400 ns after EN falls ...
DIS_MIN = 50e-9  # ... over at least 50 ns
SETTLE_REL, SETTLE_ABS = 0.01, 50e-9  # settled: the halves' means within 1 % + 50 nA
TOFF_FRAC = 0.1  # toff: the tail current's 1 ns running mean below 10 % of its enabled mean


def main():
    ap = rm.arg_parser(__doc__.splitlines()[0])
    ap.add_argument("--window-ns", type=float, default=30.0, help="measurement window, ns")
    ap.add_argument("--floor-mvpp", type=float, default=200.0,
                    help="least differential tank swing that counts as oscillating, mVpp")
    ap.add_argument("--circuit", default=str(CIRCUIT),
                    help="folder of the schematic (resvane_core.spice and its blocks)")
    ap.add_argument("--tramp", type=float,
                    help="the deck's supply ramp in s (default $SIGNOFF_TRAMP, else 0); positive "
                         "for a power-up run")
    args = ap.parse_args()
    folder = rm.run_dir(args)
    vdd_nominal = rm.supply(args)
    if not (args.window_ns > 0 and args.floor_mvpp > 0):
        raise rm.MeasError("--window-ns and --floor-mvpp must be positive")
    tramp = args.tramp
    if tramp is None:
        tramp = rm.env_float("SIGNOFF_TRAMP") if os.environ.get("SIGNOFF_TRAMP") else 0.0
    if tramp < 0:
        raise rm.MeasError(f"supply ramp {tramp} s is negative")
    if tramp > 0:
        powerup_figures(folder, vdd_nominal, args.window_ns * 1e-9, args.floor_mvpp * 1e-3)
        return
    path = folder / "top.dat"
    cols = rm.read_wrdata(path)
    t, en, tank, divin, divout, ivdd, vdd, vddc, vssc, itail, iiref = rm.need_columns(
        cols, ["time", "en", "tank", "divin", "divout", "ivdd", "vdd", "vddc", "vssc", "itail",
               "iiref"], path)
    t = rm.check_time(t, path)
    window = args.window_ns * 1e-9
    floor_pp = args.floor_mvpp * 1e-3
    if t[-1] - t[0] < window:
        raise rm.MeasError(f"{path}: run of {(t[-1] - t[0]) * 1e9:.4g} ns is shorter than the "
                           f"{args.window_ns:g} ns window")
    tw = t[-1] - window
    devices = rm.mos_devices(args.circuit)
    tv, volts = read_topv(folder / "topv.dat", devices, t[-1], tw)

    rise, k = rm.crossings(t, tank, "rise")
    keep = rise >= tw
    rise, k = rise[keep], k[keep]
    oscillating = False
    if rise.size < 2:
        rm.note(f"tank_mvpp, fosc_ghz, div_in_mvpp, power_mw, supply_drop_mv, i_*_ma: "
                f"{rise.size} rising zero crossing(s) of tank in the last {args.window_ns:g} ns, "
                f"no whole cycle")
    else:
        tank_pp = float(rm.cycle_ptp(t, tank, k).mean())
        oscillating = tank_pp >= floor_pp
        if oscillating:
            rm.emit("fosc_ghz", rm.mean_frequency(rise) / 1e9)
        else:
            rm.note(f"fosc_ghz, div_in_mvpp, power_mw, supply_drop_mv, i_*_ma: tank swing "
                    f"{tank_pp * 1e3:.4g} mVpp is under the {args.floor_mvpp:g} mVpp floor, "
                    f"no oscillation")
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
        supply_drop(t, vdd, vddc, vssc, ta, tb)
        current_split(t, ivdd, itail, iiref, ta, tb)

    rm.emit("iref_on_v", rm.mean_over(tv, volts[IREF], tw, tv[-1]))
    device_figures(rm.device_voltages(tv, volts, devices, tw, tv[-1], ground=None))
    disabled_figures(t, en, ivdd, itail, en_rise, vdd_nominal, window)


def powerup_figures(folder, vdd_nominal, window, floor_pp):
    """tank_ref_mvpp, t90_pu_ns and pu_end_pct of a power-up run and its steady reference."""
    path = folder / "topref.dat"
    cols = rm.read_wrdata(path)
    t_ref, tank_ref = rm.need_columns(cols, ["time", "tank"], path)
    t_ref = rm.check_time(t_ref, path)
    path = folder / "top.dat"
    cols = rm.read_wrdata(path)
    t, en, tank = rm.need_columns(cols, ["time", "en", "tank"], path)
    t = rm.check_time(t, path)
    for name, tt in (("topref.dat", t_ref), ("top.dat", t)):
        if tt[-1] - tt[0] < window:
            raise rm.MeasError(f"{folder / name}: run of {(tt[-1] - tt[0]) * 1e9:.4g} ns is "
                               f"shorter than the {window * 1e9:g} ns window")
    tp_ref, ep_ref = rm.half_cycle_envelope(t_ref, tank_ref)
    amp, why = rm.settled_amplitude(tp_ref, ep_ref, t_ref[-1], window, floor_pp)
    if amp is None:
        rm.note(f"tank_ref_mvpp, t90_pu_ns, pu_end_pct: the steady reference is {why}")
        return
    rm.emit("tank_ref_mvpp", 2 * amp * 1e3)
    tp, ep = rm.half_cycle_envelope(t, tank)
    end, why = rm.end_amplitude(tp, ep, t[-1], window)
    if end is None:
        rm.note(f"pu_end_pct: {why}")
    else:
        rm.emit("pu_end_pct", 100 * end / amp)
    en_rise, _ = rm.crossings(t, en, "rise", level=vdd_nominal / 2)
    if en_rise.size == 0:
        rm.note(f"t90_pu_ns: en never rises through VDD/2 = {vdd_nominal / 2:g} V")
        return
    t_edge = float(en_rise[-1])
    if t_edge >= t[-1] - window:
        rm.note("t90_pu_ns: the enable edge lies inside the last window")
        return
    t90, why = rm.hold_time(tp, ep, t_edge, 0.9 * amp, "90 % of the steady amplitude")
    if t90 is None:
        rm.note(f"t90_pu_ns: the envelope {why}")
    else:
        rm.emit("t90_pu_ns", t90 * 1e9)


def read_topv(path, devices, t_end, tw):
    """Time and {net: voltage} of topv.dat, every net the devices need (the core's vss among
    them) and the IREF pin's; MeasError when a net is missing or the file does not span the
    window up to top.dat's end."""
    cols = rm.read_wrdata(path)
    nets = sorted({dev[k] for dev in devices for k in rm.TERMINALS} | {IREF})
    tv, *vs = rm.need_columns(cols, ["time"] + nets, path)
    tv = rm.check_time(tv, path)
    if abs(tv[-1] - t_end) > 1e-12:
        raise rm.MeasError(f"{path}: ends at {tv[-1] * 1e9:.6g} ns, top.dat at "
                           f"{t_end * 1e9:.6g} ns: not the same run")
    if tv[0] > tw + 1e-12:
        raise rm.MeasError(f"{path}: starts at {tv[0] * 1e9:.6g} ns, after the window's start "
                           f"{tw * 1e9:.6g} ns")
    return tv, dict(zip(nets, vs))


def supply_drop(t, vdd, vddc, vssc, ta, tb):
    """supply_drop_mv over [ta, tb] (whole tank cycles): the VDD pin to the core's VDD plus the
    core's VSS to the VSS pin (the bench's ground)."""
    drop = rm.mean_over(t, vdd, ta, tb) - rm.mean_over(t, vddc, ta, tb)
    rise = rm.mean_over(t, vssc, ta, tb)
    if not (drop >= 0 and rise >= 0):
        rm.note(f"supply_drop_mv: mean vdd - vddc {drop * 1e3:.4g} mV, mean vssc "
                f"{rise * 1e3:.4g} mV: neither may be negative (probe or sign wrong)")
        return
    rm.emit("supply_drop_mv", (drop + rise) * 1e3)


def current_split(t, ivdd, itail, iiref, ta, tb):
    """i_tail_ma, i_ref_ma and i_buf_ma over [ta, tb] (whole tank cycles)."""
    i_vdd = rm.mean_over(t, ivdd, ta, tb)
    i_tail = rm.mean_over(t, itail, ta, tb)
    i_ref = rm.mean_over(t, iiref, ta, tb)
    if not (i_vdd > 0 and i_tail > 0 and i_ref > 0):
        rm.note(f"i_tail_ma, i_ref_ma, i_buf_ma: mean ivdd {i_vdd:.4g} A, itail {i_tail:.4g} A, "
                f"iiref {i_ref:.4g} A: each must be positive (sign or probe wrong)")
        return
    rm.emit("i_tail_ma", i_tail * 1e3)
    rm.emit("i_ref_ma", i_ref * 1e3)
    i_buf = i_vdd - i_tail - i_ref
    if not i_buf > 0:
        rm.note(f"i_buf_ma: ivdd - itail - iiref = {i_buf:.4g} A is not positive: probe wrong")
    else:
        rm.emit("i_buf_ma", i_buf * 1e3)


def device_figures(stress):
    """vgs/vgd/vgb/vds_max_<block>_v, vmax_<block>_v and vmax_v from device_voltages()."""
    worst = None
    for block, terms in stress.items():
        for key in TERMS:
            rm.emit(f"{key}_max_{block}_v", terms[key][0])
        key = max(TERMS, key=lambda k: terms[k][0])
        val, dev = terms[key]
        rm.emit(f"vmax_{block}_v", val)
        rm.note(f"vmax_{block}_v: |{key.upper()}| of {dev}")
        if worst is None or val > worst[0]:
            worst = (val, block, dev, key)
    rm.emit("vmax_v", worst[0])
    rm.note(f"vmax_v: |{worst[3].upper()}| of {worst[2]} in {worst[1]}")


def disabled_figures(t, en, ivdd, itail, en_rise, vdd_nominal, window):
    """idd_off_ua before the first enable edge; toff_ns and idd_dis_ua when EN falls after it."""
    if en_rise.size == 0:
        rm.note("idd_off_ua: no enable edge")
        return
    t_on = float(en_rise[0])
    tb = t_on - OFF_GAP
    ta = tb - OFF_SPAN
    if ta < t[0]:
        rm.note(f"idd_off_ua: EN rises {(t_on - t[0]) * 1e9:.4g} ns after the start, "
                f"{(OFF_SPAN + OFF_GAP) * 1e9:g} ns are needed")
    else:
        m, why = rm.settled_mean(t, ivdd, ta, tb, SETTLE_REL, SETTLE_ABS)
        if m is None:
            rm.note(f"idd_off_ua: {why}")
        else:
            rm.emit("idd_off_ua", m * 1e6)

    falls, _ = rm.crossings(t, en, "fall", level=vdd_nominal / 2)
    falls = falls[falls > t_on]
    if falls.size == 0:
        return  # EN never falls: no turn-off in this run
    t_off = float(falls[0])
    later = en_rise[en_rise > t_off]
    t_back = float(later[0]) if later.size else None
    if t_off - window < t_on:
        rm.note(f"toff_ns: EN is high for {(t_off - t_on) * 1e9:.4g} ns only, "
                f"{window * 1e9:g} ns are needed for the enabled level")
    else:
        level = rm.mean_over(t, itail, t_off - window, t_off)
        toff, why = rm.ramp_fall(t, itail, t_off, level, span=1e-9, frac=TOFF_FRAC)
        if toff is not None and t_back is not None and t_off + toff > t_back:
            toff, why = None, "the tail current does not fall before EN rises again"
        if toff is None:
            rm.note(f"toff_ns: {why}")
        else:
            rm.emit("toff_ns", toff * 1e9)
    ta = t_off + DIS_DELAY
    tb = (t_back - OFF_GAP) if t_back is not None else float(t[-1])
    if tb - ta < DIS_MIN:
        low = (t_back if t_back is not None else float(t[-1])) - t_off
        rm.note(f"idd_dis_ua: EN is low for {low * 1e9:.4g} ns, at least "
                f"{(DIS_DELAY + DIS_MIN + OFF_GAP) * 1e9:g} ns are needed")
        return
    m, why = rm.settled_mean(t, ivdd, ta, tb, SETTLE_REL, SETTLE_ABS)
    if m is None:
        rm.note(f"idd_dis_ua: {why}")
    else:
        rm.emit("idd_dis_ua", m * 1e6)


if __name__ == "__main__":
    rm.main_guard(main)
