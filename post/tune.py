"""Post script of the tuning bench: 4 band codes x N control voltages, read from
tune_b{B}_v{K}.dat (B = 0..3, K = 0..N-1) with columns time (s) and tank (V, TP - TN).

N is --points, else $SIGNOFF_NPTS (the deck's npts, set when a run asks for it), else 5, the
deck's default. VCTRL_K = 0.2 + (K/(N-1))*(VDD - 0.4). Each point starts near its amplitude; it is measured over its
last --cycles (default 12) whole cycles, between rising zero crossings of tank.

Figures:
  f_b{B}_v{K}_ghz      mean frequency of the point
  swing_b{B}_v{K}_mvpp mean over the cycles of (max - min) of tank
  cover_mhz            largest coverage margin over the bands (resvane_meas.band_margin): a
                       monotone band gives min(f_max - 2170, 2110 - f_min) MHz, a folding band
                       minus its largest reversal
  kvco_mhz_v           largest |df/dVCTRL| between neighbouring control voltages, any band
  swing_mvpp           smallest swing over the 4 N points
A point oscillates when it has the cycles and its swing holds: the mean swing of its last three
cycles is at least half that of its first three measured cycles (a ring that dies away is no
oscillation). cover_mhz, kvco_mhz_v and swing_mvpp need every point.
"""

import os

import numpy as np

import resvane_meas as rm

BANDS = 4
POINTS = 5  # the deck's default npts
HOLD = 0.5  # last three cycles' swing over the first three's: below this the point dies away


def measure_point(path, cycles, column="tank"):
    """Return (f in Hz, swing in V, None) or (None, None, reason), measured on `column` (the tank's
    differential voltage here; the model bench measures the model's output the same way)."""
    cols = rm.read_wrdata(path)
    t, tank = rm.need_columns(cols, ["time", column], path)
    t = rm.check_time(t, path)
    rise, k = rm.crossings(t, tank, "rise")
    if rise.size < cycles + 1:
        return None, None, (f"{rise.size} rising zero crossing(s), {cycles + 1} needed for "
                            f"{cycles} whole cycles")
    rise, k = rise[-(cycles + 1):], k[-(cycles + 1):]
    pp = rm.cycle_ptp(t, tank, k)
    n = min(3, pp.size)
    first, last = float(pp[:n].mean()), float(pp[-n:].mean())
    if not (first > 0 and last >= HOLD * first):
        return None, None, (f"swing falls from {first * 1e3:.4g} to {last * 1e3:.4g} mVpp over "
                            f"the measured cycles, the oscillation dies away")
    return rm.mean_frequency(rise), float(pp.mean()), None


def main():
    ap = rm.arg_parser(__doc__.splitlines()[0])
    ap.add_argument("--cycles", type=int, default=12, help="whole cycles measured per point")
    ap.add_argument("--points", type=int, default=None,
                    help="control voltages per band (default $SIGNOFF_NPTS, else 5)")
    args = ap.parse_args()
    folder = rm.run_dir(args)
    vdd = rm.supply(args)
    if args.cycles < 3:
        raise rm.MeasError("--cycles must be at least 3")
    if not vdd > 0.4:
        raise rm.MeasError(f"VDD = {vdd} V leaves no control range from 0.2 V to VDD - 0.2 V")
    if args.points is not None:
        points = args.points
    else:
        env = os.environ.get("SIGNOFF_NPTS", "").strip()
        try:
            points = int(float(env)) if env else POINTS
        except ValueError:
            raise rm.MeasError(f"$SIGNOFF_NPTS = {env!r} is not a number") from None
    if points < 2:
        raise rm.MeasError(f"{points} control voltages per band: at least 2 are needed")
    vctrl = rm.vctrl_points(vdd, points)

    freq = np.full((BANDS, points), np.nan)
    swing = np.full((BANDS, points), np.nan)
    why = {}
    for b in range(BANDS):  # read and measure every point before printing anything
        for v in range(points):
            f, pp, reason = measure_point(folder / f"tune_b{b}_v{v}.dat", args.cycles)
            if f is None:
                why[(b, v)] = reason
            else:
                freq[b, v], swing[b, v] = f, pp
    dead = []
    for b in range(BANDS):
        for v in range(points):
            name = f"b{b}_v{v}"
            if (b, v) in why:
                rm.note(f"f_{name}_ghz, swing_{name}_mvpp: no oscillation at band {b}, "
                        f"VCTRL = {vctrl[v]:.4g} V: {why[(b, v)]}")
                dead.append(name)
                continue
            rm.emit(f"f_{name}_ghz", freq[b, v] / 1e9)
            rm.emit(f"swing_{name}_mvpp", swing[b, v] * 1e3)

    if dead:
        rm.note(f"cover_mhz, kvco_mhz_v, swing_mvpp: need every point, {len(dead)} without "
                f"oscillation ({', '.join(dead)})")
        return
    margins = [rm.band_margin(freq[b] / 1e6) for b in range(BANDS)]
    for b, m in enumerate(margins):
        rm.note(f"band {b} margin {m:.4g} MHz")
    rm.emit("cover_mhz", max(margins))
    rm.emit("kvco_mhz_v", max(rm.kvco_max(freq[b], vctrl) for b in range(BANDS)) / 1e6)
    rm.emit("swing_mvpp", float(swing.min()) * 1e3)


if __name__ == "__main__":
    rm.main_guard(main)
