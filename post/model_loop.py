#!/usr/bin/env python3
"""Lock of the model's example loop (benches/model_loop.sp): an example of using the Verilog-A model,
not a sign-off measurement.

Reads model_loop.dat (ngspice wrdata: time, out = OUTP - OUTN, vctrl, en) and prints
    vctrl_final_v   mean VCTRL over the last `window` (100 ns)
    f_lock_ghz      mean frequency of out's rising zero crossings over the last `window`:
                    (n - 1)/(t_c[n-1] - t_c[0]) (resvane_meas.mean_frequency)
    f_err_ppm       (f_lock/f_target - 1) 1e6
    locked          1 if the running frequency ends inside f_target +- tol and stays there over at
                    least the last `window`, else 0
    lock_time_ns    (only when locked) from the enable edge (EN rising through half its final
                    level) to the time after which |f_run - f_target| < tol for the rest of the run
The running frequency: per cycle f_k = 1/(t_c[k+1] - t_c[k]) at the cycle's middle, averaged over
the preceding `span` (10 ns, about 21 cycles; resvane_meas.running_mean). The lock time is the
crossing of |f_run - f_target| = tol after the last sample outside the band, linear between samples.
Rising crossings are counted with a hysteresis of `hyst` (10 mV) about zero, so the tiny output
before and just after the enable edge does not count.

Exit status: 0 locked; 2 not locked (the figures are printed, lock_time_ns is not); 1 a missing,
empty or garbled file, or too few crossings (nothing printed, the message on stderr).

    python3 post/model_loop.py --dat build/model_loop/model_loop.dat
"""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "post"))

import resvane_meas as rm  # noqa: E402

F_TARGET = 2.14e9  # Hz, the loop's reference
TOL = 1e6  # Hz, lock band about the reference
SPAN = 10e-9  # s, running mean of the per-cycle frequency
WINDOW = 100e-9  # s, the final window (f_lock, VCTRL, and the least time locked at the end)
HYST = 0.01  # V, hysteresis of the zero crossings of out


def read_loop(path):
    """(t, out, vctrl, en) from a model_loop.dat; MeasError if missing, garbled or short."""
    cols = rm.read_wrdata(path)
    t, out, vctrl, en = rm.need_columns(cols, ["time", "out", "vctrl", "en"], path)
    t = rm.check_time(t, path, min_points=10)
    return t, out, vctrl, en


def enable_time(t, en):
    """Time of EN's first rise through half its final level."""
    level = 0.5 * float(en[-1])
    if not level > 0:
        raise rm.MeasError(f"EN ends at {en[-1]:.4g} V: never enabled")
    tc, _ = rm.crossings(t, en, "rise", level=level)
    if tc.size == 0:
        raise rm.MeasError("EN never rises through half its final level")
    return float(tc[0])


def running_frequency(t, out, span=SPAN, hyst=HYST):
    """(tm, f_run): per-cycle frequency at each cycle's middle, averaged over the preceding span."""
    tc, _ = rm.crossings(t, out, "rise", hyst=hyst)
    if tc.size < 3:
        raise rm.MeasError(f"only {tc.size} rising crossings of out")
    fk = 1.0 / np.diff(tc)
    tm = 0.5 * (tc[1:] + tc[:-1])
    return tc, tm, rm.running_mean(tm, fk, span)


def lock_time(tm, f_run, f_target=F_TARGET, tol=TOL, hold=WINDOW):
    """Time after which |f_run - f_target| < tol to the end, or None when the run ends outside the
    band or inside it for less than `hold`. Before the first sample outside the band counts from
    the first sample (tm[0])."""
    err = np.abs(f_run - f_target)
    out = np.flatnonzero(err >= tol)
    if out.size == 0:
        t_lock = float(tm[0])
    else:
        i = int(out[-1])
        if i == tm.size - 1:
            return None
        # |err| falls through tol between samples i and i+1
        e0, e1 = err[i], err[i + 1]
        t_lock = float(tm[i] + (e0 - tol) / (e0 - e1) * (tm[i + 1] - tm[i]))
    if tm[-1] - t_lock < hold:
        return None
    return t_lock


def measure(path, f_target=F_TARGET, tol=TOL, span=SPAN, window=WINDOW, hyst=HYST):
    """All the figures and the curves for the plot: a dict with t, vctrl, en, tm, f_run, t_en,
    vctrl_final, f_lock, f_err_ppm, t_lock (None: no lock), lock_time (s from t_en, or None)."""
    t, out, vctrl, en = read_loop(path)
    t_en = enable_time(t, en)
    tw = t[-1] - window
    if not tw > t_en:
        raise rm.MeasError(f"{path}: the final {window * 1e9:g} ns window starts before EN rises")
    tc, tm, f_run = running_frequency(t, out, span, hyst)
    last = tc[tc >= tw]
    if last.size < 3:
        raise rm.MeasError(f"{path}: only {last.size} rising crossings in the final window")
    f_lock = rm.mean_frequency(last)
    after = tm >= t_en
    if np.count_nonzero(after) < 3:
        raise rm.MeasError(f"{path}: fewer than 3 cycles after the enable edge")
    t_lock = lock_time(tm[after], f_run[after], f_target, tol, window)
    return {
        "t": t, "vctrl": vctrl, "en": en, "tm": tm, "f_run": f_run, "t_en": t_en,
        "vctrl_final": rm.mean_over(t, vctrl, tw, t[-1]),
        "f_lock": f_lock,
        "f_err_ppm": (f_lock / f_target - 1.0) * 1e6,
        "t_lock": t_lock,
        "lock_time": None if t_lock is None else t_lock - t_en,
    }


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--dat", required=True, help="model_loop.dat of a run of benches/model_loop.sp")
    ap.add_argument("--target", type=float, default=F_TARGET, help="reference frequency (Hz)")
    ap.add_argument("--tol", type=float, default=TOL, help="lock band about it (Hz)")
    args = ap.parse_args()
    state = {}

    def run():
        m = measure(args.dat, args.target, args.tol)
        rm.emit("vctrl_final_v", m["vctrl_final"])
        rm.emit("f_lock_ghz", m["f_lock"] / 1e9)
        rm.emit("f_err_ppm", m["f_err_ppm"])
        rm.emit("locked", 0.0 if m["t_lock"] is None else 1.0)
        if m["t_lock"] is None:
            rm.note(f"no lock: the running frequency does not stay within {args.tol / 1e6:g} MHz "
                    f"of {args.target / 1e9:g} GHz over the last {WINDOW * 1e9:g} ns")
        else:
            rm.emit("lock_time_ns", m["lock_time"] * 1e9)
        state["locked"] = m["t_lock"] is not None

    rm.main_guard(run)
    return 0 if state.get("locked") else 2


if __name__ == "__main__":
    sys.exit(main())
