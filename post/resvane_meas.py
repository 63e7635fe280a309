"""Resvane's measurements: pure functions on numpy arrays, shared by the bench post scripts.

Every bench deck writes its waveforms or small tables into its run folder; a post script
(top.py, tune.py, gain.py, pnoise.py) reads them with the readers here, measures with the
functions here, and prints one figure a line as ``name = number``. A figure that cannot be
determined is not printed: a line starting with ``# `` says why. Input that is missing, empty,
garbled or unparsable raises MeasError, and the script exits non-zero with the message on
stderr.

Conventions: times in s, frequencies in Hz, voltages in V, currents in A, unless a name says
otherwise. Transient time points are not uniform: every quantity between samples is found by
linear interpolation, every mean by the trapezoidal rule.
"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

# One thread: the measurements need no parallel linear algebra, and the benches share the cores.
for _var in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_var, "1")

import numpy as np  # noqa: E402

BOLTZMANN = 1.380649e-23  # J/K
ZERO_CELSIUS = 273.15  # K


class MeasError(Exception):
    """Input that cannot be measured: missing, empty, garbled or outside what the bench writes."""


# ---------------------------------------------------------------------------------------------
# Readers
# ---------------------------------------------------------------------------------------------

def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def _read_ascii(path):
    """(Path, text) of an ASCII file; MeasError if it is missing or unreadable."""
    p = Path(path)
    if not p.is_file():
        raise MeasError(f"{p}: missing")
    try:
        return p, p.read_text(encoding="ascii")
    except (UnicodeDecodeError, OSError) as err:
        raise MeasError(f"{p}: unreadable ({err})") from None


def read_wrdata(path):
    """Read a file written by ngspice ``wrdata`` with ``wr_singlescale`` and ``wr_vecnames``.

    Layout: one header line of whitespace-separated vector names, then rows of floats, one
    column per name. A complex vector is written as two adjacent columns under the same name;
    it is returned as one complex array. Returns {name: 1-D array}.
    Raises MeasError for a missing or empty file, a header of numbers, a row that is not all
    floats or has the wrong number of columns, a non-finite value, or a repeated name.
    """
    p, text = _read_ascii(path)
    lines = [ln for ln in text.splitlines() if ln.strip()]
    if not lines:
        raise MeasError(f"{p}: empty")
    names = lines[0].split()
    if any(_is_number(n) for n in names):
        raise MeasError(f"{p}: first line is not a header of vector names")
    if len(lines) < 2:
        raise MeasError(f"{p}: header only, no data rows")
    try:
        data = np.loadtxt(lines[1:], dtype=float, ndmin=2, comments=None)
    except ValueError as err:
        raise MeasError(f"{p}: unparsable data row ({err})") from None
    if data.shape[1] != len(names):
        raise MeasError(f"{p}: {data.shape[1]} data columns under {len(names)} names")
    if not np.all(np.isfinite(data)):
        raise MeasError(f"{p}: non-finite value in the data")
    cols = {}
    i = 0
    while i < len(names):
        name = names[i]
        if name in cols:
            raise MeasError(f"{p}: vector name {name!r} repeated")
        if i + 1 < len(names) and names[i + 1] == name:
            cols[name] = data[:, i] + 1j * data[:, i + 1]
            i += 2
        else:
            cols[name] = data[:, i]
            i += 1
    return cols


def need_columns(cols, names, where):
    """Return the real columns `names` from `cols` (from read_wrdata), or raise MeasError."""
    missing = [n for n in names if n not in cols]
    if missing:
        raise MeasError(f"{where}: missing column(s) {', '.join(missing)}; has {', '.join(cols)}")
    out = []
    for n in names:
        c = cols[n]
        if np.iscomplexobj(c):
            raise MeasError(f"{where}: column {n} is complex, a real one is expected")
        out.append(c)
    return out


def need_complex(cols, name, where):
    """Return complex vector `name` from columns NAME_re and NAME_im, or from a complex NAME."""
    re_, im_ = f"{name}_re", f"{name}_im"
    if re_ in cols and im_ in cols:
        a, b = need_columns(cols, [re_, im_], where)
        return a + 1j * b
    if name in cols and np.iscomplexobj(cols[name]):
        return cols[name]
    raise MeasError(f"{where}: missing columns {re_} and {im_}; has {', '.join(cols)}")


def check_time(t, where, min_points=3):
    """The transient scale must be finite, non-decreasing and cover a positive span."""
    t = np.asarray(t, dtype=float)
    if t.size < min_points:
        raise MeasError(f"{where}: only {t.size} time points")
    if np.any(np.diff(t) < 0):
        raise MeasError(f"{where}: time is not increasing")
    if not t[-1] > t[0]:
        raise MeasError(f"{where}: zero time span")
    return t


def read_figures_text(path):
    """Read lines ``name = value``; blank lines and lines starting with ``*`` are skipped.

    Returns {name: float}. Raises MeasError for a missing or empty file, a line of any other
    form, a value that is not a finite number, or a repeated name.
    """
    p, text = _read_ascii(path)
    out = {}
    pattern = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
    for n, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        m = pattern.match(line)
        if not m:
            raise MeasError(f"{p}:{n}: not a 'name = value' line: {line.strip()!r}")
        name, val = m.group(1), m.group(2)
        try:
            x = float(val)
        except ValueError:
            raise MeasError(f"{p}:{n}: value of {name} is not a number: {val!r}") from None
        if not math.isfinite(x):
            raise MeasError(f"{p}:{n}: value of {name} is not finite")
        if name in out:
            raise MeasError(f"{p}:{n}: {name} given twice")
        out[name] = x
    if not out:
        raise MeasError(f"{p}: empty")
    return out


# ---------------------------------------------------------------------------------------------
# Waveform primitives
# ---------------------------------------------------------------------------------------------

def crossings(t, x, edge="rise", level=0.0, hyst=0.0):
    """Times where x crosses `level`, found by linear interpolation between samples.

    edge: "rise" (x goes up through level), "fall" (down) or "both".
    hyst >= 0: a crossing counts only when x goes from below level - hyst to above level + hyst
    (or back); the time is the last crossing of `level` itself on that way. hyst = 0 counts every
    sign change; samples exactly at `level` are passed through.
    Between samples k and k+1 with s = x - level, s[k] < 0 <= s[k+1] (rising):
        t_c = t[k] + (t[k+1] - t[k]) * (-s[k]) / (s[k+1] - s[k])
    Returns (times, k) with k the sample index before each crossing.
    """
    t = np.asarray(t, dtype=float)
    s = np.asarray(x, dtype=float) - level
    h = abs(hyst)
    state = np.zeros(s.size, dtype=np.int8)
    state[s > h] = 1
    state[s < -h] = -1
    idx = np.flatnonzero(state)
    st = state[idx]
    up = (st[:-1] == -1) & (st[1:] == 1)
    down = (st[:-1] == 1) & (st[1:] == -1)
    if edge == "rise":
        sel = np.flatnonzero(up)
    elif edge == "fall":
        sel = np.flatnonzero(down)
    elif edge == "both":
        sel = np.flatnonzero(up | down)
    else:
        raise ValueError(f"edge must be rise, fall or both, not {edge!r}")
    i0 = idx[sel]
    i1 = idx[sel + 1]
    k = i0.copy()
    for m in np.flatnonzero(i1 != i0 + 1):  # samples inside the band: take the last crossing
        seg = s[i0[m]:i1[m] + 1]
        if st[sel[m]] == -1:
            cand = np.flatnonzero((seg[:-1] < 0) & (seg[1:] >= 0))
        else:
            cand = np.flatnonzero((seg[:-1] > 0) & (seg[1:] <= 0))
        k[m] = i0[m] + cand[-1]
    s0, s1 = s[k], s[k + 1]
    tc = t[k] + (t[k + 1] - t[k]) * (-s0) / (s1 - s0)
    return tc, k


def interp_at(t, x, tq):
    """x linearly interpolated at times tq."""
    return np.interp(tq, t, x)


def mean_over(t, x, ta, tb):
    """Time average of x over [ta, tb]: (1/(tb - ta)) * integral of x dt, trapezoidal rule on the
    samples inside the span plus the two ends interpolated linearly."""
    if not tb > ta:
        raise MeasError("mean over an empty span")
    inside = (t > ta) & (t < tb)
    tt = np.concatenate(([ta], t[inside], [tb]))
    xx = np.concatenate(([interp_at(t, x, ta)], x[inside], [interp_at(t, x, tb)]))
    return float(np.sum(0.5 * (xx[1:] + xx[:-1]) * np.diff(tt)) / (tb - ta))


def _vertex_max(t, x, i):
    """Largest value of the parabola through samples i-1, i, i+1 (i a local maximum of x), with
    the vertex kept inside [t[i-1], t[i+1]]; x[i] at the ends of the record. With u = t - t[i],
    h0 = t[i] - t[i-1], h1 = t[i+1] - t[i], d0 = (x[i-1] - x[i])/h0, d1 = (x[i+1] - x[i])/h1:
        p(u) = x[i] + B u + A u^2,  A = (d0 + d1)/(h0 + h1),  B = d1 - A h1,
        vertex u* = -B/(2A), p(u*) = x[i] - B^2/(4A)   (A < 0).
    """
    if i <= 0 or i >= x.size - 1:
        return float(x[i])
    h0, h1 = t[i] - t[i - 1], t[i + 1] - t[i]
    if h0 <= 0 or h1 <= 0:
        return float(x[i])
    d0, d1 = (x[i - 1] - x[i]) / h0, (x[i + 1] - x[i]) / h1
    a = (d0 + d1) / (h0 + h1)
    if a >= 0:
        return float(x[i])
    b = d1 - a * h1
    u = min(max(-b / (2 * a), -h0), h1)
    return float(x[i] + b * u + a * u * u)


def cycle_ptp(t, x, k):
    """Peak-to-peak of x in each interval between consecutive crossings (sample indices k from
    crossings()): max - min over samples k[m]+1 .. k[m+1], each extreme refined by the parabola
    through its neighbours. Returns one value per interval."""
    out = np.empty(max(len(k) - 1, 0))
    for m in range(len(k) - 1):
        a, b = k[m] + 1, k[m + 1] + 1
        seg = x[a:b]
        if seg.size == 0:
            out[m] = 0.0
            continue
        imax = a + int(np.argmax(seg))
        imin = a + int(np.argmin(seg))
        out[m] = _vertex_max(t, x, imax) + _vertex_max(t, -x, imin)
    return out


def mean_frequency(tc):
    """Mean frequency from successive crossings of one edge: f = (n - 1)/(t_c[n-1] - t_c[0])."""
    if len(tc) < 2 or not tc[-1] > tc[0]:
        raise MeasError("fewer than two crossings")
    return (len(tc) - 1) / (tc[-1] - tc[0])


def half_cycle_envelope(t, x):
    """Envelope of an oscillation: per half cycle (between consecutive zero crossings of either
    edge) the peak of |x| and its time. Returns (t_peak, peak)."""
    _, k = crossings(t, x, "both")
    ax = np.abs(x)
    tp = np.empty(max(len(k) - 1, 0))
    ep = np.empty_like(tp)
    for m in range(len(k) - 1):
        a, b = k[m] + 1, k[m + 1] + 1
        if b <= a:
            tp[m], ep[m] = t[a], 0.0
            continue
        i = a + int(np.argmax(ax[a:b]))
        tp[m], ep[m] = t[i], _vertex_max(t, ax, i)
    return tp, ep


# ---------------------------------------------------------------------------------------------
# top: start-up
# ---------------------------------------------------------------------------------------------

def end_amplitude(tp, ep, t_end, window):
    """Mean of the envelope points (tp, ep) over the last `window` seconds before t_end.
    Returns (mean in V, None) or (None, reason) when fewer than 4 points lie there."""
    w = tp >= t_end - window
    if np.count_nonzero(w) < 4:
        return None, "fewer than 4 half cycles of tank in the last window"
    return float(np.mean(ep[w])), None


def settled_amplitude(tp, ep, t_end, window, floor_pp, settle_tol=0.02):
    """Settled differential amplitude of a tank envelope (half_cycle_envelope: per-half-cycle
    peaks of |tank| at times tp) at the end t_end of a run.

    A = the envelope's mean over the last `window` seconds (end_amplitude). The run counts as
    settled only if every envelope point of that window lies within A*(1 +- settle_tol) and the
    differential peak-to-peak 2A is at least floor_pp (V). Returns (A in V, None) or
    (None, reason).
    """
    amp, why = end_amplitude(tp, ep, t_end, window)
    if amp is None:
        return None, why
    if 2 * amp < floor_pp:
        return None, (f"not settled: amplitude {2e3 * amp:.4g} mVpp in the last window is under "
                      f"the {1e3 * floor_pp:.4g} mVpp floor")
    dev = ep[tp >= t_end - window] / amp - 1.0
    if np.max(np.abs(dev)) > settle_tol:
        return None, (f"not settled: envelope moves {100 * dev.min():+.2f} % / "
                      f"{100 * dev.max():+.2f} % about its mean in the last window "
                      f"(limit +-{100 * settle_tol:g} %)")
    return amp, None


def startup_t90(t, tank, t_en, window, floor_pp, settle_tol=0.02, frac=0.9):
    """Start-up time from the enable edge t_en to 90 % of the settled tank amplitude A of the
    same run (settled_amplitude): t90 = t_c - t_en, with t_c the first time after t_en where the
    envelope reaches frac*A (linear between envelope points). Returns (t90 in s, None) or
    (None, reason).
    """
    tp, ep = half_cycle_envelope(t, tank)
    amp, why = settled_amplitude(tp, ep, t[-1], window, floor_pp, settle_tol)
    if amp is None:
        return None, why
    if t_en >= t[-1] - window:
        return None, "the enable edge lies inside the last window"
    return rise_time(tp, ep, t_en, frac * amp, f"{100 * frac:g} % of the settled amplitude")


def rise_time(t, y, t_edge, target, what):
    """Time from t_edge to the first point after it where y reaches target, linear between the
    sample before and that point (never negative). Returns (time in s, None) or (None, reason):
    y never reaches target after the edge, or it was already there at the edge."""
    after = np.flatnonzero((t >= t_edge) & (y >= target))
    if after.size == 0:
        return None, f"never reaches {what}"
    i = int(after[0])
    if i == 0 or y[i - 1] >= target:
        return None, f"already at {what} at the edge"
    tc = t[i - 1] + (target - y[i - 1]) / (y[i] - y[i - 1]) * (t[i] - t[i - 1])
    return max(tc - t_edge, 0.0), None


def hold_time(t, y, t_edge, target, what):
    """Time from t_edge until y reaches target for good: the last point after t_edge where y
    comes up through target, after which it never falls below it again up to the end of the
    record (linear between the sample before and that point). Returns (time in s, None) or
    (None, reason): y ends below target, or it never was below target after the edge."""
    after = t >= t_edge
    if not np.any(after):
        return None, "no sample after the edge"
    if y[-1] < target:
        return None, f"ends below {what}"
    below = np.flatnonzero(after & (y < target))
    if below.size == 0:
        return None, f"already at {what} at the edge"
    i = int(below[-1]) + 1
    tc = t[i - 1] + (target - y[i - 1]) / (y[i] - y[i - 1]) * (t[i] - t[i - 1])
    return max(tc - t_edge, 0.0), None


def running_mean(t, x, span):
    """Mean of x over the preceding `span` seconds at each sample time, [t - span, t] clipped to
    the record's start (trapezoidal integral, linear interpolation at the window's start)."""
    if not span > 0:
        raise MeasError("running mean over a non-positive span")
    cum = np.concatenate(([0.0], np.cumsum(0.5 * (x[1:] + x[:-1]) * np.diff(t))))
    ta = np.maximum(t - span, t[0])
    ca = np.interp(ta, t, cum)
    width = t - ta
    out = np.array(x, dtype=float)
    ok = width > 0
    out[ok] = (cum[ok] - ca[ok]) / width[ok]
    return out


def ramp_t90(t, x, t_edge, window, span=1e-9, frac=0.9):
    """Time from t_edge until the `span` running mean of x first reaches frac of x's mean over the
    last `window` seconds (the settled value), linear between samples; x rising from a lower level.
    Returns (time in s, None) or (None, reason)."""
    tw = t[-1] - window
    if t_edge >= tw:
        return None, "the edge lies inside the last window"
    final = mean_over(t, x, tw, t[-1])
    if not final > 0:
        return None, f"settled value {final:.4g} is not positive"
    return rise_time(t, running_mean(t, x, span), t_edge, frac * final,
                     f"{100 * frac:g} % of its settled value")


def fall_time(t, y, t_edge, target, what):
    """Time from t_edge to the first point after it where y falls to target, linear between the
    sample before and that point (never negative): rise_time() of -y to -target. Returns
    (time in s, None) or (None, reason)."""
    return rise_time(t, -np.asarray(y, dtype=float), t_edge, -target, what)


def ramp_fall(t, x, t_edge, level, span=1e-9, frac=0.1):
    """Time from t_edge until the `span` running mean of x first falls to frac * level (level: the
    value before the edge, positive), linear between samples. Returns (time in s, None) or
    (None, reason)."""
    if not level > 0:
        return None, f"level before the edge {level:.4g} is not positive"
    return fall_time(t, running_mean(t, x, span), t_edge, frac * level,
                     f"{100 * frac:g} % of its level before the edge")


def settled_mean(t, x, ta, tb, rel_tol=0.01, abs_tol=0.0):
    """Mean of x over [ta, tb] (mean_over), if x has settled there: the means over the two halves
    of the span differ by at most rel_tol * |mean| + abs_tol. Returns (mean, None) or
    (None, reason)."""
    if not (ta >= t[0] and tb <= t[-1]):
        return None, (f"span {ta * 1e9:.4g}..{tb * 1e9:.4g} ns is not inside the record "
                      f"({t[0] * 1e9:.4g}..{t[-1] * 1e9:.4g} ns)")
    m = mean_over(t, x, ta, tb)
    tm = 0.5 * (ta + tb)
    m1, m2 = mean_over(t, x, ta, tm), mean_over(t, x, tm, tb)
    if abs(m2 - m1) > rel_tol * abs(m) + abs_tol:
        return None, (f"not settled: mean {m1:.6g} over the first half of "
                      f"{ta * 1e9:.4g}..{tb * 1e9:.4g} ns, {m2:.6g} over the second")
    return m, None


# ---------------------------------------------------------------------------------------------
# tune: coverage and gain of the tuning
# ---------------------------------------------------------------------------------------------

def vctrl_points(vdd, n=5):
    """Control voltages of the tuning bench: VCTRL_K = 0.2 + (K/(n-1))*(VDD - 0.4), K = 0..n-1."""
    return 0.2 + np.arange(n) / (n - 1) * (vdd - 0.4)


def band_margin(f_mhz, lo_mhz=2110.0, hi_mhz=2170.0):
    """Coverage margin of one band, f_mhz in the order of increasing VCTRL.

    Strictly monotone (every step > 0, or every step < 0):
        margin = min(f_max - hi, lo - f_min)                   (MHz; >= 0 when it spans lo..hi)
    Otherwise the band folds: the overall direction is the sign of f_last - f_first (on a tie,
    the direction whose largest opposing step is smaller), the reversal is the largest step
    against it, and
        margin = -max(reversal, 0.001)                          (always negative)
    """
    f = np.asarray(f_mhz, dtype=float)
    d = np.diff(f)
    if np.all(d > 0) or np.all(d < 0):
        return float(min(f.max() - hi_mhz, lo_mhz - f.min()))
    up = float(np.max(d, initial=0.0))
    down = float(-np.min(d, initial=0.0))
    if f[-1] > f[0]:
        rev = down
    elif f[-1] < f[0]:
        rev = up
    else:
        rev = min(up, down)
    return -max(rev, 0.001)


def kvco_max(f_hz, vctrl):
    """Largest |f[K+1] - f[K]| / (VCTRL[K+1] - VCTRL[K]) over neighbouring points, Hz/V."""
    f = np.asarray(f_hz, dtype=float)
    return float(np.max(np.abs(np.diff(f) / np.diff(vctrl))))


# ---------------------------------------------------------------------------------------------
# gain: excess gain at resonance
# ---------------------------------------------------------------------------------------------

def resonance(f, y_macro):
    """Resonance of the macro: the frequency where Im(Y_macro) crosses zero going up with f
    (parallel resonance), linear between sweep points:
        f_r = f[k] + (f[k+1] - f[k]) * (-b[k]) / (b[k+1] - b[k]),  b = Im(Y_macro).
    Returns (f_r, k, w) with the weight w = (f_r - f[k])/(f[k+1] - f[k]). Raises MeasError when
    there is no such crossing or more than one."""
    b = np.imag(y_macro)
    tc, k = crossings(f, b, "rise")
    if tc.size == 0:
        raise MeasError("Im(Y) of the macro does not cross zero upward in the sweep: "
                        "no resonance, cannot judge")
    if tc.size > 1:
        raise MeasError(f"Im(Y) of the macro crosses zero upward {tc.size} times "
                        f"(at {', '.join(f'{x / 1e9:.4f}' for x in tc)} GHz): cannot judge")
    k = int(k[0])
    fr = float(tc[0])
    w = (fr - f[k]) / (f[k + 1] - f[k])
    return fr, k, w


def excess_gain(f, z_macro, z_pair):
    """Excess gain at resonance from the differential impedances of the whole macro and of the
    cross-coupled pair alone (Y = 1/Z):
        G_pair = Re(Y_pair(f_r)),  G_tank = Re(Y_macro(f_r)) - G_pair,  EG = -G_pair / G_tank
    with f_r from resonance() and both real parts linear between the bracketing points.
    Returns (EG, f_r, G_pair, G_tank). Raises MeasError when G_tank <= 0 (cannot judge)."""
    f = np.asarray(f, dtype=float).real
    if f.size < 2 or np.any(np.diff(f) <= 0):
        raise MeasError("frequency sweep is not strictly increasing")
    if np.any(z_macro == 0) or np.any(z_pair == 0):
        raise MeasError("zero impedance in the sweep")
    ym, yp = 1.0 / z_macro, 1.0 / z_pair
    fr, k, w = resonance(f, ym)
    g_macro = (1 - w) * ym[k].real + w * ym[k + 1].real
    g_pair = (1 - w) * yp[k].real + w * yp[k + 1].real
    g_tank = g_macro - g_pair
    if not g_tank > 0:
        raise MeasError(f"tank loss conductance G_tank = {g_tank:.4g} S is not positive at "
                        f"{fr / 1e9:.4f} GHz: cannot judge")
    return -g_pair / g_tank, fr, g_pair, g_tank


# ---------------------------------------------------------------------------------------------
# pnoise: Leeson estimate from .noise densities
# ---------------------------------------------------------------------------------------------

def leeson_terms(f0, vpp_diff, rp, q, s_pair, s_tail, temp_c, offset, fm=None):
    """Phase noise at offset `offset` (Hz) as a sum of terms, each a ratio per Hz (not dB).

    V0 = vpp_diff/2 (differential peak), X = (f0/(2 q offset))^2, T = temp_c + 273.15 K.
    White current noise into the tank (one-sided densities, A^2/Hz):
        s_tank = 4kT/rp; the pair's s_pair (density of (i_n1 - i_n2)/2) with weight 1; the tail's
        density at 2 f0 with weight 1/pi^2 (the switching pair multiplies it by a +-1 square
        wave of fundamental 4/pi, and the differential current is half the difference);
        L_i = s_i * rp^2 * X / V0^2.
    FM, per node n with dF/dV = k_n (Hz/V) and voltage density s_n (V^2/Hz) at the offset:
        L_n = k_n^2 * s_n / (2 offset^2).
    Returns {"tank": L, "pair": L, "tail": L, "fm": {name: L}}.
    """
    for name, v in (("f0", f0), ("vpp_diff", vpp_diff), ("rp", rp), ("q_tank", q),
                    ("offset", offset)):
        if not v > 0:
            raise MeasError(f"{name} = {v} is not positive")
    temp_k = temp_c + ZERO_CELSIUS
    if not temp_k > 0:
        raise MeasError(f"temperature {temp_c} C is below absolute zero")
    for name, v in (("s_pair", s_pair), ("s_tail", s_tail)):
        if v < 0:
            raise MeasError(f"{name} = {v} is negative")
    v0 = vpp_diff / 2
    x = (f0 / (2 * q * offset)) ** 2
    white = rp ** 2 * x / v0 ** 2
    out = {
        "tank": 4 * BOLTZMANN * temp_k / rp * white,
        "pair": s_pair * white,
        "tail": s_tail / math.pi ** 2 * white,
        "fm": {},
    }
    for name, (k, s) in (fm or {}).items():
        if s < 0:
            raise MeasError(f"fm_{name}_s = {s} is negative")
        out["fm"][name] = k ** 2 * s / (2 * offset ** 2)
    return out


def dbc(ratio):
    """10 log10 of a ratio per Hz: dBc/Hz."""
    return 10 * math.log10(ratio)


# ---------------------------------------------------------------------------------------------
# top: voltages across the core's MOS devices
# ---------------------------------------------------------------------------------------------

MOS_MODEL = re.compile(r"^sky130_fd_pr__[np]fet_", re.IGNORECASE)
PASSIVE_MODEL = re.compile(r"^sky130_fd_pr__(res|cap)_", re.IGNORECASE)
TERMINALS = ("d", "g", "s", "b")


def read_subckts(path):
    """The subcircuits of a SPICE file: {name (lower case): (ports, elements)}, each element the
    list of tokens of one element line (continuation lines joined, comments dropped, a ``$`` or
    ``;`` comment cut off). Raises MeasError for a missing file, an element outside any .subckt,
    an unterminated or repeated .subckt."""
    p, text = _read_ascii(path)
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[$;]", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise MeasError(f"{p}: continuation line first")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    out = {}
    cur = None
    for line in lines:
        tok = line.split()
        key = tok[0].lower()
        if key == ".subckt":
            if cur is not None:
                raise MeasError(f"{p}: .subckt {tok[1]} inside .subckt {cur}")
            cur = tok[1].lower()
            if cur in out:
                raise MeasError(f"{p}: .subckt {tok[1]} twice")
            out[cur] = ([t for t in tok[2:] if "=" not in t], [])
        elif key == ".ends":
            if cur is None:
                raise MeasError(f"{p}: .ends outside a .subckt")
            cur = None
        elif key.startswith("."):
            continue
        elif cur is None:
            raise MeasError(f"{p}: element {tok[0]} outside a .subckt")
        else:
            out[cur][1].append(tok)
    if cur is not None:
        raise MeasError(f"{p}: .subckt {cur} has no .ends")
    return out


def _nets_and_model(tok):
    """(nets, model) of an X or M element line: the tokens before the first parameter."""
    head = []
    for t in tok[1:]:
        if "=" in t:
            break
        head.append(t)
    if len(head) < 2:
        raise MeasError(f"element {tok[0]}: no nets and model")
    return head[:-1], head[-1]


def _mos_nets(owner, tok):
    """The four nets of a kit MOS device inside subcircuit `owner`, or None for an element that
    carries no MOS (R, C, L, kit resistors and capacitors). Any other instance, or a MOS device
    without four nets, is a MeasError."""
    if tok[0][0].lower() not in "xm":
        return None
    nets, model = _nets_and_model(tok)
    if PASSIVE_MODEL.match(model):
        return None
    if not MOS_MODEL.match(model):
        raise MeasError(f"{owner}: {tok[0]} is an instance of {model}, neither a kit MOS device "
                        f"nor a kit resistor or capacitor")
    if len(nets) != 4:
        raise MeasError(f"{owner}: MOS device {tok[0]} has {len(nets)} nets, not 4")
    return nets


def mos_devices(circuit_dir, core="resvane_core"):
    """The MOS devices of the core, from its schematic files: circuit_dir/CORE.spice instantiates
    each block as X<BLOCK> of a subcircuit kept in circuit_dir/<subcircuit>.spice.

    Nets are named as in the extracted core, lower case: a core port or core net by its own name
    (``tp``, ``vss``, ``ibuf``), a block's inner net as ``x<block>_<net>`` (``xtail_tg``), the
    hierarchical name with '_'. Returns a list of dicts {block, name, d, g, s, b}, block being the
    instance name without its X, in the order of the files. A MOS device is an element whose
    model is sky130_fd_pr__nfet_* or pfet_* (four nets); kit resistors and capacitors and R, C, L
    elements carry no MOS and are passed over. Raises MeasError for a missing file or subcircuit,
    a port count that does not match, a MOS device without four nets, or an instance of any other
    subcircuit inside a block (its devices would be missed)."""
    d = Path(circuit_dir)
    subs = read_subckts(d / f"{core}.spice")
    if core.lower() not in subs:
        raise MeasError(f"{d / f'{core}.spice'}: no .subckt {core}")
    _, elements = subs[core.lower()]
    devices = []
    for tok in elements:
        if tok[0][0].lower() != "x":
            continue
        nets, model = _nets_and_model(tok)
        if PASSIVE_MODEL.match(model):
            continue
        if MOS_MODEL.match(model):
            raise MeasError(f"{core}: MOS device {tok[0]} at the core's own level (no block)")
        inst = tok[0].lower()
        block = inst[1:]
        bsubs = read_subckts(d / f"{model}.spice")
        if model.lower() not in bsubs:
            raise MeasError(f"{d / f'{model}.spice'}: no .subckt {model}")
        ports, belements = bsubs[model.lower()]
        if len(ports) != len(nets):
            raise MeasError(f"{core}: {tok[0]} gives {len(nets)} nets to {model}'s "
                            f"{len(ports)} ports")
        portmap = {p.lower(): n.lower() for p, n in zip(ports, nets)}

        def net(n, portmap=portmap, inst=inst):
            n = n.lower()
            return portmap.get(n, f"{inst}_{n}")

        for btok in belements:
            bnets = _mos_nets(model, btok)
            if bnets is None:
                continue
            dev = {"block": block, "name": btok[0]}
            dev.update({k: net(n) for k, n in zip(TERMINALS, bnets)})
            devices.append(dev)
    if not devices:
        raise MeasError(f"{d / f'{core}.spice'}: no MOS device in any block")
    return devices


def subckt_mos_devices(path, name):
    """The MOS devices of one flat subcircuit in a SPICE file, as mos_devices() gives them: nets
    lower case under their own names (ports and inner nets alike), block = the subcircuit's name.
    Raises MeasError for a missing file or subcircuit, a MOS device without four nets, an
    instance of any other subcircuit, or no MOS device at all."""
    subs = read_subckts(path)
    if name.lower() not in subs:
        raise MeasError(f"{path}: no .subckt {name}")
    devices = []
    for tok in subs[name.lower()][1]:
        nets = _mos_nets(name, tok)
        if nets is None:
            continue
        dev = {"block": name.lower(), "name": tok[0]}
        dev.update({k: n.lower() for k, n in zip(TERMINALS, nets)})
        devices.append(dev)
    if not devices:
        raise MeasError(f"{path}: no MOS device in {name}")
    return devices


def device_voltages(t, volts, devices, ta, tb, ground="vss"):
    """Largest |V_GS|, |V_GD|, |V_GB| and |V_DS| of each block's devices over the samples in
    [ta, tb]: V_XY = v(X) - v(Y) at each sample, the net `ground` at 0 V (None: no such net),
    every other net from volts {net: array on t}. Returns {block: {"vgs": (value, device),
    "vgd": ..., "vgb": ..., "vds": ...}}, blocks in order of first appearance, device the name of
    the (first) device that holds the largest value. Raises MeasError for a net with no waveform
    or an empty span."""
    sel = (t >= ta) & (t <= tb)
    if np.count_nonzero(sel) < 2:
        raise MeasError(f"fewer than 2 samples in {ta * 1e9:.4g}..{tb * 1e9:.4g} ns")
    need = sorted({dev[k] for dev in devices for k in TERMINALS} - {ground})
    missing = [n for n in need if n not in volts]
    if missing:
        raise MeasError(f"no waveform of net(s) {', '.join(missing)}")
    zero = np.zeros(np.count_nonzero(sel))

    def v(n):
        return zero if n == ground else np.asarray(volts[n], dtype=float)[sel]

    pairs = {"vgs": ("g", "s"), "vgd": ("g", "d"), "vgb": ("g", "b"), "vds": ("d", "s")}
    out = {}
    for dev in devices:
        blk = out.setdefault(dev["block"], {})
        for key, (x, y) in pairs.items():
            val = float(np.max(np.abs(v(dev[x]) - v(dev[y]))))
            if key not in blk or val > blk[key][0]:
                blk[key] = (val, dev["name"])
    return out


# ---------------------------------------------------------------------------------------------
# The scripts' common command line and output
# ---------------------------------------------------------------------------------------------

def arg_parser(description):
    """Command line shared by the post scripts: --dir, --vdd and --temp override SIGNOFF_DIR,
    SIGNOFF_VDD and SIGNOFF_TEMP."""
    ap = argparse.ArgumentParser(description=description)
    ap.add_argument("--dir", help="run folder holding the bench's files (default $SIGNOFF_DIR)")
    ap.add_argument("--vdd", type=float, help="supply in V (default $SIGNOFF_VDD)")
    ap.add_argument("--temp", type=float, help="temperature in C (default $SIGNOFF_TEMP)")
    return ap


def env_float(name):
    v = os.environ.get(name)
    if v is None or not v.strip():
        raise MeasError(f"${name} is not set and no command-line value was given")
    try:
        x = float(v)
    except ValueError:
        raise MeasError(f"${name} = {v!r} is not a number") from None
    if not math.isfinite(x):
        raise MeasError(f"${name} = {v!r} is not finite")
    return x


def run_dir(args):
    d = args.dir if args.dir else os.environ.get("SIGNOFF_DIR", "")
    if not d:
        raise MeasError("no run folder: give --dir or set $SIGNOFF_DIR")
    p = Path(d)
    if not p.is_dir():
        raise MeasError(f"run folder {p} does not exist")
    return p


def supply(args):
    v = args.vdd if args.vdd is not None else env_float("SIGNOFF_VDD")
    if not (math.isfinite(v) and v > 0):
        raise MeasError(f"supply {v} V is not positive")
    return v


def temperature(args):
    v = args.temp if args.temp is not None else env_float("SIGNOFF_TEMP")
    if not math.isfinite(v):
        raise MeasError(f"temperature {v} is not finite")
    return v


_OUT = []  # the lines of a run, printed only when the whole run succeeds


def emit(name, value):
    """Queue one figure as 'name = number'."""
    if not math.isfinite(value):
        raise MeasError(f"{name} came out {value}")
    _OUT.append(f"{name} = {value:.6g}")


def note(text):
    """Queue a comment line: a figure left out and why."""
    _OUT.append(f"# {text}")


def main_guard(main):
    """Run main() and print its lines. On MeasError print none of them: the message goes to
    stderr and the exit is non-zero (a check that can't run fails, it never half passes)."""
    prog = Path(sys.argv[0]).name
    try:
        main()
    except MeasError as err:
        print(f"{prog}: error: {err}", file=sys.stderr)
        sys.exit(1)
    for line in _OUT:
        print(line)
