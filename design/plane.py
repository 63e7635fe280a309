#!/usr/bin/env python3
"""Resvane design plane: coil inductance L_d (x) against pair width W (y).

After "Design of the Voltage Controlled Oscillator for Low Voltage" (Korean-language journal
paper, 2012, translated title), section 2.3 and equation 2: on the plane of coil inductance
against pair width draw the excess-gain lines and the tuning-range line, and take the
lowest-phase-noise point inside the allowed region.

Everything the plane needs from the kit is measured in ngspice by the decks beside this file:

  char_pair.sp  cross-coupled nfet_01v8 pair: Y_pair(W, f) = G + j w C between the drains at the
                symmetric operating point (each device at I_T/2), and its differential noise
                current density, the PSD of (i_n1 - i_n2)/2, from .noise
  char_var.sp   unit pfet_01v8 varactor (n-well on VCTRL, S/D on VSS): C(VCTRL, f) and G(VCTRL, f)
  char_bank.sp  unit bank cell MIM - nfet switch - MIM: C and G, switch on and off
  char_res.sp   res_generic_m5 strip: the coil loss ratio R(ss_hot) / R(tt)
  char_tail.sp  the circuit's pfet_01v8_lvt tail at I_T, V_SD = 0.4 V: g_m and drain noise

Equations (differential quantities throughout; W is the width of ONE device of the pair):

  f_lo = (2.11 GHz - 20 MHz) / (1 + s_hi),  f_hi = (2.17 GHz + 20 MHz) / (1 - s_lo),
  s_lo, s_hi = the spread the tune bench measures (design/spread.py): SPREAD_LO, SPREAD_HI
  C_tot(f) = 1 / ((2 pi f)^2 L_d)
  R_s = w0 L_d / Q  (Q = 8 at f0 = 2.14 GHz, tt);  R_s(ss_hot) = R_s * R_m5(ss_hot) / R_m5(tt)
  g_L(f) = 1 / R_p(f) = R_s / (2 pi f L_d)^2
  g_var = C_var * G_u / C_u,  g_bank = C_on * G_on / C_on,u + C_off * G_off / C_off,u  (measured units)
  EG = cal * (-G_pair(W) / (g_L + g_var + g_bank))   lowest band, VCTRL = 0.2 V (most capacitance);
       cal = gain bench / model at one point of the circuit (GAIN_BENCH), per corner
  tuning line: C_pair(W) = C_tot(f_hi) - C_buf - C_wire - C_var,min - C_bank,off
  Leeson: V0 = min((2/pi) I_T R_p, V_lim),  i_n^2 = 4kT/R_p + s_pair + s_tail/pi^2,
          L(df) = 10 log10(i_n^2 R_p^2 (f0 / (2 Q_L df))^2 / V0^2),  Q_L = R_p / (w0 L_d)

Run: python3 design/plane.py [--work DIR].  Writes design/plane.txt and design/plane.png.
"""

import argparse
import datetime
import os
import re
import shutil
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
KIT_LIB = "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice"

# ---- specification and budgets ------------------------------------------------------------
F0 = 2.14e9                 # Hz, coil Q reference and Leeson carrier
Q_COIL = 8.0                # coil Q on its differential port at F0, tt, 27 C
I_T = 5.9e-3                # A, the tail current at tt that the top bench read when the plane chose the point
# The centre-frequency spread: the largest fall and rise of the mean of f / f(tt) over the tune
# bench's 20 points, over the five corners and the six crossings (review/crossings.toml), on the
# extracted core: `python3 design/spread.py build/signoff/resvane build/review/crossings/*` after
# `signoff run signoff/resvane.toml` and `make review-crossings` (docs/corners.md). It replaces the
# 3.5 % that the first plane assumed.
SPREAD_LO = 0.0322          # slow corners: frequencies lower by this share (ss, -3.22 %)
SPREAD_HI = 0.0362          # fast corners: higher by this share (x_ss_lowrc_hot, +3.62 %)
F_MARGIN = 20e6             # Hz, guard on each end of 2.11 - 2.17 GHz
F_LO = (2.11e9 - F_MARGIN) / (1 + SPREAD_HI)   # tt must reach this low for the fast corners
F_HI = (2.17e9 + F_MARGIN) / (1 - SPREAD_LO)   # and this high for the slow ones
WINDOW = 2.17e9 - 2.11e9   # Hz, neighbouring bands overlap by the whole carrier range (60 MHz)
N_BANDS = 4                 # two-bit binary bank: 0, 1, 2, 3 unit steps
BUF_SHARE = 0.03            # buffer input, share of C_tot(F0)
WIRE_SHARE = 0.05           # wiring and MIM bottom plates, share of C_tot(F0)
EG_TT = 2.5                 # excess-gain budget, tt
EG_SS = 1.8                 # excess-gain budget, ss_hot
V_LIM = 1.0                 # V, differential peak where the swing saturates at 1.2 V (see README)
DF = 1e6                    # Hz, Leeson offset
# The excess-gain model above omits what only the whole macro shows: the buffer's input loss, the
# bias resistors, the large-signal operating point of the varactors and bank. Design review DR11
# expected the row to read ~0.6x such a plane. The plane is therefore calibrated against the gain
# bench (benches/gain.sp, schematic, worst of 4 bands x 3 VCTRL) at one point of the circuit:
# these are that bench's figures, typed in from `signoff sim signoff/resvane.toml gain --corner C`
# with the circuit at L_d = 2.55 nH, W = 185 um. cal = bench / model at that point, per corner.
# This is the calibration that chose the point, on the first circuit's schematic and its 5.9 mA
# tail; the drawn core later raised the tail to 1:78 (6.67 mA in oscillation) for its excess gain
# at ss_hot (docs/layout.md), which this plane does not redraw.
GAIN_BENCH = {"L": 2.55e-9, "W": 185.0, "tt": 3.449, "ss_hot": 1.800}
KVCO_BUDGET = 330e6         # Hz/V at ff, band 0 (limit 370 MHz/V)
K_B = 1.380649e-23
T_TT = 300.15               # K, 27 C
VAR_FINGER_W = 8.0          # um, unit varactor gate width (char_var.sp)

# ---- corners (the project's five; the plane uses three) -------------------------------------
CORNERS = {
    "tt":     dict(proc="tt", vdd=1.2,  temp=27, rc=None),
    "ss_hot": dict(proc="ss", vdd=1.08, temp=70, rc="high"),
    "ff":     dict(proc="ff", vdd=1.32, temp=70, rc="low"),
}

# ---- plane grid -----------------------------------------------------------------------------
L_GRID = np.round(np.arange(0.80, 5.0001, 0.01), 4) * 1e-9      # H
W_GRID = np.arange(10.0, 1300.01, 1.0)                          # um (the pair sweep's span)
L_STEP, W_STEP = 0.05e-9, 5.0                                   # practical rounding


class PlaneError(RuntimeError):
    pass


# ============================================================================================
# ngspice runs
# ============================================================================================
def corner_lib(work, name):
    """Library line for a corner; rc corners get a copy of the kit's .lib section, renamed."""
    c = CORNERS[name]
    if c["rc"] is None:
        return f".lib {KIT_LIB} {c['proc']}"
    text = open(KIT_LIB).read()
    m = re.search(rf"^\.lib {c['proc']}\n(.*?)^\.endl {c['proc']}", text, re.S | re.M)
    if not m:
        raise PlaneError(f"no .lib {c['proc']} section in {KIT_LIB}")
    rc = c["rc"]
    body = (m.group(1).replace("res_nom", f"res_{rc}").replace("cap_nom", f"cap_{rc}")
            .replace("res_typical__cap_typical", f"res_{rc}__cap_{rc}"))
    base = os.path.dirname(KIT_LIB)
    body = re.sub(r"^\.include (\S+)", lambda mm: f".include {base}/{mm.group(1)}", body, flags=re.M)
    path = os.path.join(work, f"lib_{name}.spice")
    with open(path, "w") as fh:
        fh.write(f"* {c['proc']} transistors, res {rc}, cap {rc}: copy of the kit's .lib {c['proc']}\n")
        fh.write(body)
    return f".include {path}"


def prepare(work, deck, corner):
    """Copy a deck into its run folder with the corner lines rewritten."""
    c = CORNERS[corner]
    run = os.path.join(work, f"{deck[:-3]}_{corner}")
    shutil.rmtree(run, ignore_errors=True)
    os.makedirs(run)
    with open(os.path.join(run, ".spiceinit"), "w") as fh:
        fh.write("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    text = open(os.path.join(HERE, deck)).read()
    n = [0, 0, 0]
    text, n[0] = re.subn(r"^\.param vdd=\S+", f".param vdd={c['vdd']}", text, flags=re.M)
    text, n[1] = re.subn(r"^\.temp \S+", f".temp {c['temp']}", text, flags=re.M)
    text, n[2] = re.subn(r"^\.lib .*$", corner_lib(work, corner), text, flags=re.M)
    if n != [1, 1, 1]:
        raise PlaneError(f"{deck}: corner lines not found once each ({n})")
    with open(os.path.join(run, deck), "w") as fh:
        fh.write(text)
    return run


BAD = re.compile(r"^\s*(Error|.*error:|.*aborted|.*Timestep too small|.*singular matrix"
                 r"|.*no such vector|.*no convergence|.*Transient op started)", re.I | re.M)


def run_all(work, jobs, parallel=2):
    """Run (deck, corner) jobs with at most `parallel` ngspice processes; return their stdout."""
    pending = [(d, c, prepare(work, d, c)) for d, c in jobs]
    running, out = [], {}
    for _ in range(10 * len(pending) + 10):            # bounded by count
        while pending and len(running) < parallel:
            d, c, run = pending.pop(0)
            log = open(os.path.join(run, "ngspice.log"), "w")
            p = subprocess.Popen(["ngspice", "-b", d], cwd=run, stdout=log, stderr=subprocess.STDOUT)
            running.append((d, c, run, p, log))
        if not running:
            break
        d, c, run, p, log = running.pop(0)
        try:
            rc = p.wait(timeout=200)
        except subprocess.TimeoutExpired:
            p.kill()
            raise PlaneError(f"{d} at {c}: ngspice timed out")
        log.close()
        text = open(os.path.join(run, "ngspice.log")).read()
        bad = BAD.search(text)
        if rc != 0 or bad:
            raise PlaneError(f"{d} at {c}: ngspice failed (rc {rc}): "
                             f"{bad.group(0).strip() if bad else 'see ' + run}")
        out[(d, c)] = (run, text)
    if pending or running:
        raise PlaneError("job loop ended before all runs finished")
    return out


def lines(text, tag, n):
    rows = []
    for m in re.finditer(rf"^{tag}((?:[ \t]+\S+)+)[ \t]*$", text, re.M):
        vals = m.group(1).split()
        if len(vals) != n:
            raise PlaneError(f"{tag}: expected {n} values, got {vals}")
        rows.append([float(v) for v in vals])
    if not rows:
        raise PlaneError(f"no {tag} line in the ngspice output")
    arr = np.array(rows)
    if not np.all(np.isfinite(arr)):
        raise PlaneError(f"{tag}: value not finite")
    return arr


def table(run, name, ncol):
    path = os.path.join(run, name)
    if not os.path.exists(path):
        raise PlaneError(f"{path} was not written")
    arr = np.loadtxt(path, ndmin=2)
    if arr.shape[1] != ncol or not np.all(np.isfinite(arr)) or len(arr) == 0:
        raise PlaneError(f"{path}: unreadable ({arr.shape})")
    return arr


def grid3(arr, key_col):
    """Rows (f, key, a, b) -> keys, freqs, A[key, f], B[key, f]."""
    keys = np.unique(arr[:, key_col])
    freqs = np.unique(arr[:, 0])
    A = np.full((len(keys), len(freqs)), np.nan)
    B = np.full_like(A, np.nan)
    for r in arr:
        i, j = np.searchsorted(keys, r[key_col]), np.searchsorted(freqs, r[0])
        A[i, j], B[i, j] = r[2], r[3]
    if np.isnan(A).any():
        raise PlaneError("incomplete AC table")
    return keys, freqs, A, B


def at_f(freqs, M, f):
    """Interpolate each row of M (key, freq) at frequency f."""
    if not (freqs[0] <= f <= freqs[-1]):
        raise PlaneError(f"{f:.4g} Hz outside the AC sweep")
    return np.array([np.interp(f, freqs, row) for row in M])


# ============================================================================================
# measurements
# ============================================================================================
def measure(work):
    jobs = [("char_pair.sp", "tt"), ("char_pair.sp", "ss_hot"),
            ("char_var.sp", "tt"), ("char_var.sp", "ss_hot"), ("char_var.sp", "ff"),
            ("char_bank.sp", "tt"), ("char_bank.sp", "ss_hot"),
            ("char_res.sp", "tt"), ("char_res.sp", "ss_hot"), ("char_tail.sp", "tt")]
    out = run_all(work, jobs)
    m = {}
    for c in ("tt", "ss_hot"):
        run, text = out[("char_pair.sp", c)]
        op = lines(text, "PAIR_OP", 5)
        if np.max(np.abs(op[:, 3:5] / (I_T / 2) - 1)) > 0.01:
            raise PlaneError(f"pair at {c}: operating point is not I_T/2 per device")
        nz = lines(text, "PAIR_NOISE", 3)
        w, fr, G, C = grid3(table(run, "pair_ac.txt", 4), 1)
        if not np.allclose(w, op[:, 0]) or not np.allclose(w, nz[:, 0]):
            raise PlaneError(f"pair at {c}: width lists disagree")
        if np.any(G >= 0):
            raise PlaneError(f"pair at {c}: G_pair not negative")
        m[("pair", c)] = dict(w=w, f=fr, G=G, C=C, vcm=op[:, 1], gm=op[:, 2], sn=nz[:, 2] ** 2)
    for c in ("tt", "ss_hot", "ff"):
        run, _ = out[("char_var.sp", c)]
        vc, fr, C, G = grid3(table(run, "var_ac.txt", 4), 1)
        m[("var", c)] = dict(vc=vc, f=fr, C=C, G=G)
    for c in ("tt", "ss_hot"):
        run, _ = out[("char_bank.sp", c)]
        st, fr, C, G = grid3(table(run, "bank_ac.txt", 4), 1)
        if list(st) != [0.0, 1.0]:
            raise PlaneError("bank table needs states 0 and 1")
        m[("bank", c)] = dict(f=fr, Coff=C[0], Goff=G[0], Con=C[1], Gon=G[1])
        m[("res", c)] = lines(out[("char_res.sp", c)][1], "RES", 1)[0, 0]
    top = lines(out[("char_tail.sp", "tt")][1], "TAIL_OP", 3)[0]
    tnz = lines(out[("char_tail.sp", "tt")][1], "TAIL_NOISE", 2)[0]
    if abs(top[2] / I_T - 1) > 0.01:
        raise PlaneError("tail servo did not reach I_T")
    m["tail"] = dict(vsg=top[0], gm=top[1], s2f0=tnz[1] ** 2)
    return m


# ============================================================================================
# the plane
# ============================================================================================
def w2pi(f):
    return 2 * np.pi * f


class Plane:
    def __init__(self, m):
        self.m = m
        self.rratio = m[("res", "ss_hot")] / m[("res", "tt")]
        # pair capacitance: linear in W (fit at f_hi, tt), so the tuning line extends past the sweep
        p = m[("pair", "tt")]
        cw = at_f(p["f"], p["C"], F_HI)
        self.cpair_fit = np.polyfit(p["w"], cw, 1)          # [F/um, F]
        self.cpair_rms = float(np.sqrt(np.mean((np.polyval(self.cpair_fit, p["w"]) - cw) ** 2)))
        # varactor: ratio over the control window; the narrower of tt and ss_hot sizes it
        self.rv = {}
        for c in ("tt", "ss_hot", "ff"):
            v = m[("var", c)]
            cv = at_f(v["f"], v["C"], F0)
            vdd = CORNERS[c]["vdd"]
            self.rv[c] = np.interp(0.2, v["vc"], cv) / np.interp(vdd - 0.2, v["vc"], cv)
        self.r_var = min(self.rv["tt"], self.rv["ss_hot"])
        b = m[("bank", "tt")]
        self.r_bank = np.interp(F0, b["f"], b["Con"]) / np.interp(F0, b["f"], b["Coff"])
        self.budget()

    # ---- capacitance budget (shares of C_tot, the same at every L_d) --------------------------
    def budget(self):
        """Split the tunable range into a varactor swing dCv and a bank step dCb.

        In units of C_tot(f_hi):  band k spans [1 + k dCb, 1 + k dCb + dCv] and band 3 ends at
        C_tot(f_lo):  3 dCb + dCv = (f_hi/f_lo)^2 - 1.  Neighbouring bands must overlap by the
        carrier range (2.11 - 2.17 GHz, 60 MHz) in frequency, so that it sits inside one band
        wherever the spread puts it (the 20 MHz guards widen f_lo and f_hi); with f proportional to C^-1/2 the narrowest overlap is between bands 2 and 3.
        The smallest dCv meeting it is found by bisection (bounded count).
        """
        span = (F_HI / F_LO) ** 2 - 1

        def f_of(c):          # frequency of normalised capacitance c (c = 1 at f_hi)
            return F_HI / np.sqrt(c)

        def overlap(dcv):
            dcb = (span - dcv) / (N_BANDS - 1)
            return min(f_of(1 + (k + 1) * dcb) - f_of(1 + k * dcb + dcv) for k in range(N_BANDS - 1))

        lo, hi = 0.0, span
        for _ in range(60):
            mid = 0.5 * (lo + hi)
            lo, hi = (lo, mid) if overlap(mid) >= WINDOW else (mid, hi)
        self.dcv = hi
        self.dcb = (span - hi) / (N_BANDS - 1)
        self.span = span
        self.bands = [(f_of(1 + k * self.dcb + self.dcv), f_of(1 + k * self.dcb)) for k in range(N_BANDS)]
        # fixed share (units of C_tot(f_hi)) that is not the pair
        c0 = (F_HI / F0) ** 2                         # C_tot(F0) / C_tot(f_hi)
        self.sh_buf_wire = (BUF_SHARE + WIRE_SHARE) * c0
        self.sh_var_min = self.dcv / (self.r_var - 1)
        self.sh_var_max = self.r_var * self.dcv / (self.r_var - 1)
        self.sh_bank_off = (N_BANDS - 1) * self.dcb / (self.r_bank - 1)     # all cells off
        self.sh_bank_on = (N_BANDS - 1) * self.dcb * self.r_bank / (self.r_bank - 1)
        self.sh_pair_max = 1 - self.sh_buf_wire - self.sh_var_min - self.sh_bank_off

    @staticmethod
    def ctot(f, L):
        return 1.0 / (w2pi(f) ** 2 * L)

    def c_pair(self, W):
        return np.polyval(self.cpair_fit, W)

    def w_headroom(self, vsd=0.4):
        """Information only: the W whose small-signal tank common mode (V_GS at I_T/2, tt) leaves
        the tail V_SD = vsd. The common mode drops in oscillation, so this is pessimistic."""
        p = self.m[("pair", "tt")]
        target = CORNERS["tt"]["vdd"] - vsd
        if not (p["vcm"].min() <= target <= p["vcm"].max()):
            return np.nan
        return float(np.exp(np.interp(target, p["vcm"][::-1], np.log(p["w"][::-1]))))

    def w_tune(self, L):
        """Tuning-range line: the widest pair whose capacitance still fits the fixed share."""
        return (self.sh_pair_max * self.ctot(F_HI, L) - self.cpair_fit[1]) / self.cpair_fit[0]

    # ---- pair, interpolated in log W at frequency f -----------------------------------------
    def pair(self, corner, key, W, f=None):
        p = self.m[("pair", corner)]
        y = p[key] if f is None else at_f(p["f"], p[key], f)
        return np.interp(np.log(W), np.log(p["w"]), y)

    # ---- tank loss, differential -------------------------------------------------------------
    def r_s(self, L, corner):
        r = w2pi(F0) * L / Q_COIL
        return r * (self.rratio if corner == "ss_hot" else 1.0)

    def g_coil(self, L, f, corner):
        return self.r_s(L, corner) / (w2pi(f) * L) ** 2

    def var_gc(self, corner, vc, f):
        """G/C of the unit varactor at VCTRL = vc, frequency f (a loss per farad of varactor)."""
        v = self.m[("var", corner)]
        return np.interp(vc, v["vc"], at_f(v["f"], v["G"], f)) / np.interp(vc, v["vc"], at_f(v["f"], v["C"], f))

    def var_c(self, corner, vc, f=F0):
        v = self.m[("var", corner)]
        return np.interp(vc, v["vc"], at_f(v["f"], v["C"], f))

    def bank_gc(self, corner, f):
        b = self.m[("bank", corner)]
        on = np.interp(f, b["f"], b["Gon"]) / np.interp(f, b["f"], b["Con"])
        off = np.interp(f, b["f"], b["Goff"]) / np.interp(f, b["f"], b["Coff"])
        return on, off

    def f_eg(self, corner):
        """Lowest frequency of the lowest band: f_lo, and at ss_hot (high caps) f_lo (1 - s_lo)."""
        return F_LO if corner == "tt" else F_LO * (1 - SPREAD_LO)

    def g_tank_low(self, L, corner):
        """Tank loss in the lowest band, VCTRL = 0.2 V, all bank cells on."""
        f = self.f_eg(corner)
        chi = self.ctot(F_HI, L)
        g_var = self.sh_var_max * chi * self.var_gc(corner, 0.2, f)
        on, _ = self.bank_gc(corner, f)
        g_bank = self.sh_bank_on * chi * on
        return self.g_coil(L, f, corner) + g_var + g_bank, g_var, g_bank

    def eg_model(self, L, W, corner):
        g, _, _ = self.g_tank_low(L, corner)
        return -self.pair(corner, "G", W, self.f_eg(corner)) / g

    def cal(self, corner):
        """Gain bench over model at the calibration point (GAIN_BENCH)."""
        return GAIN_BENCH[corner] / float(self.eg_model(GAIN_BENCH["L"], GAIN_BENCH["W"], corner))

    def eg(self, L, W, corner):
        """Excess gain as the gain bench would read it: the model times the calibration."""
        return self.cal(corner) * self.eg_model(L, W, corner)

    def w_eg(self, L, corner, target):
        """Excess-gain line: the W where EG = target at this L_d (EG rises with W)."""
        e = self.eg(L, W_GRID, corner)
        if e[0] > target or e[-1] < target:
            return np.nan
        return np.interp(target, e, W_GRID)

    # ---- Leeson estimate at f0, tt, centre band, VCTRL = VDD/2 -------------------------------
    def centre(self, L):
        """Tank at f0: varactor at VDD/2, bank code k that puts f0 inside its band."""
        chi = self.ctot(F_HI, L)
        vmid = CORNERS["tt"]["vdd"] / 2
        cv_mid = self.sh_var_max * chi * self.var_c("tt", vmid) / self.var_c("tt", 0.2)
        need = self.ctot(F0, L) - chi - (cv_mid - self.sh_var_min * chi)
        k = int(np.clip(np.round(need / (self.dcb * chi)), 0, N_BANDS - 1))
        on, off = self.bank_gc("tt", F0)
        c_on = k * self.dcb * chi * self.r_bank / (self.r_bank - 1)
        c_off = (N_BANDS - 1 - k) * self.dcb * chi / (self.r_bank - 1)
        g = (self.g_coil(L, F0, "tt") + cv_mid * self.var_gc("tt", vmid, F0) + c_on * on + c_off * off)
        return g, k

    def leeson(self, L, W):
        g, _ = self.centre(L)
        rp = 1.0 / g
        q_l = rp / (w2pi(F0) * L)
        v0 = np.minimum(2 / np.pi * I_T * rp, V_LIM)
        s_tail = self.m["tail"]["s2f0"]
        i2 = 4 * K_B * T_TT / rp + self.pair("tt", "sn", W) + s_tail / np.pi ** 2
        return 10 * np.log10(i2 * rp ** 2 * (F0 / (2 * q_l * DF)) ** 2 / v0 ** 2)

    # ---- Kvco at band 0 (least capacitance) ------------------------------------------------
    def kvco(self, corner, scale):
        """Largest |df/dVCTRL| in band 0; tank = C_tot(f_hi) - C_var,min(tt) scaled by `scale`,
        plus the tt-sized varactor with this corner's C(V). Independent of L_d (use C_tot = 1)."""
        v = self.m[("var", corner)]
        cu = at_f(v["f"], v["C"], F0)
        vdd = CORNERS[corner]["vdd"]
        k_v = self.sh_var_max / self.var_c("tt", 0.2)
        sel = (v["vc"] >= 0.2 - 1e-9) & (v["vc"] <= vdd - 0.2 + 1e-9)
        vc = v["vc"][sel]
        c = (1 - self.sh_var_min) * scale + k_v * cu[sel]
        f = F_HI / np.sqrt(c)
        fine = np.max(np.abs(np.diff(f) / np.diff(vc)))
        v5 = np.linspace(0.2, vdd - 0.2, 5)
        f5 = F_HI / np.sqrt((1 - self.sh_var_min) * scale + k_v * np.interp(v5, v["vc"], cu))
        return fine, np.max(np.abs(np.diff(f5) / np.diff(v5))), f[0], f[-1]


# ============================================================================================
def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--work", default="build/plane", help="scratch folder for the ngspice runs")
    args = ap.parse_args()
    args.work = os.path.abspath(args.work)
    os.makedirs(args.work, exist_ok=True)
    stamp = "make plane"

    m = measure(args.work)
    P = Plane(m)

    # ---- lines over the plane ----------------------------------------------------------------
    w_tt = np.array([P.w_eg(L, "tt", EG_TT) for L in L_GRID])
    w_ss = np.array([P.w_eg(L, "ss_hot", EG_SS) for L in L_GRID])
    w_tn = P.w_tune(L_GRID)
    w_hr = P.w_headroom()
    LL, WW = np.meshgrid(L_GRID, W_GRID, indexing="ij")
    est = np.array([P.leeson(L, W_GRID) for L in L_GRID])
    eg_tt = np.array([P.eg(L, W_GRID, "tt") for L in L_GRID])
    eg_ss = np.array([P.eg(L, W_GRID, "ss_hot") for L in L_GRID])
    ok = (eg_tt >= EG_TT) & (eg_ss >= EG_SS) & (WW <= w_tn[:, None])

    # ---- design point on the practical grid (L_d in 0.05 nH, W in 5 um fingers) -------------
    best = None
    for L in np.round(np.arange(0.80, 5.0001, 0.05), 3) * 1e-9:
        Ws = np.arange(10.0, W_GRID[-1] + 0.01, W_STEP)
        good = (P.eg(L, Ws, "tt") >= EG_TT) & (P.eg(L, Ws, "ss_hot") >= EG_SS) & (Ws <= P.w_tune(L))
        if not good.any():
            continue
        e = P.leeson(L, Ws[good])
        i = int(np.argmin(e))
        if best is None or e[i] < best[2]:
            best = (L, Ws[good][i], float(e[i]))
    if best is None:
        raise PlaneError("the allowed region is empty")
    L, W, pn = best

    # ---- figures at the point ----------------------------------------------------------------
    g_tt, gv_tt, gb_tt = P.g_tank_low(L, "tt")
    g_ss, gv_ss, gb_ss = P.g_tank_low(L, "ss_hot")
    g_c, k_c = P.centre(L)
    chi, c0, clo = P.ctot(F_HI, L), P.ctot(F0, L), P.ctot(F_LO, L)
    cv_max, cv_min = P.sh_var_max * chi, P.sh_var_min * chi
    unit_c = P.var_c("tt", 0.2)
    n_var = cv_max / (unit_c / 2)                # diff C of one varactor pair = C_unit / 2
    b = m[("bank", "tt")]
    cell_on, cell_off = np.interp(F0, b["f"], b["Con"]), np.interp(F0, b["f"], b["Coff"])
    n_lsb = P.dcb * chi / (cell_on - cell_off)
    rp_c = 1 / g_c
    vcm_tt = P.pair("tt", "vcm", W)
    vcm_ss = P.pair("ss_hot", "vcm", W)
    k_tt = P.kvco("tt", 1.0)
    k_ff = P.kvco("ff", 1 / (1 + SPREAD_HI) ** 2)
    gm_t, s_tail = m["tail"]["gm"], m["tail"]["s2f0"]
    gam_t = s_tail / (4 * K_B * T_TT * gm_t)
    sn = P.pair("tt", "sn", W)
    gm_p = P.pair("tt", "gm", W)
    gam_p = sn / (4 * K_B * T_TT * gm_p / 2)
    rs = P.r_s(L, "tt")

    T = []
    T.append("# Generated by `python3 design/plane.py`; do not edit by hand.")
    T.append("# Resvane design plane (make plane), ngspice decks design/char_*.sp, corners tt and ss_hot (ff for Kvco).")
    T.append("# W is the width of ONE device of the cross-coupled pair; all capacitances and conductances are")
    T.append("# differential (across the tank). The phase noise is a Leeson estimate, not a periodic noise analysis.")
    T.append("")
    T.append("[design point]  lowest Leeson estimate in the region, L_d in 0.05 nH steps, W in 5 um fingers")
    T.append(f"L_d            = {L*1e9:.2f} nH")
    T.append(f"W              = {W:.0f} um per device ({int(round(W/5))} fingers of 5 um, L = 0.15 um)")
    T.append(f"R_s (tt)       = {rs:.3f} ohm   (Q = {Q_COIL:g} at {F0/1e9:.2f} GHz); R_s (ss_hot) = {P.r_s(L,'ss_hot'):.3f} ohm")
    T.append(f"EG (tt)        = {P.eg(L, W, 'tt'):.2f}  (budget {EG_TT}) at {P.f_eg('tt')/1e9:.4f} GHz, VCTRL = 0.2 V, lowest band")
    T.append(f"EG (ss_hot)    = {P.eg(L, W, 'ss_hot'):.2f}  (budget {EG_SS}) at {P.f_eg('ss_hot')/1e9:.4f} GHz, VCTRL = 0.2 V, lowest band")
    T.append(f"  EG calibrated on the gain bench at L_d = {GAIN_BENCH['L']*1e9:.2f} nH, W = {GAIN_BENCH['W']:.0f} um:"
             f" bench/model = {P.cal('tt'):.3f} tt, {P.cal('ss_hot'):.3f} ss_hot (uncalibrated model here:"
             f" {P.eg_model(L, W, 'tt'):.2f} tt, {P.eg_model(L, W, 'ss_hot'):.2f} ss_hot)")
    T.append(f"  tank loss tt: g_L {P.g_coil(L,P.f_eg('tt'),'tt')*1e3:.3f} mS, g_var {gv_tt*1e3:.3f} mS, g_bank {gb_tt*1e3:.3f} mS;"
             f" -G_pair {-P.pair('tt','G',W,P.f_eg('tt'))*1e3:.2f} mS")
    T.append(f"  tank loss ss_hot: g_L {P.g_coil(L,P.f_eg('ss_hot'),'ss_hot')*1e3:.3f} mS, g_var {gv_ss*1e3:.3f} mS,"
             f" g_bank {gb_ss*1e3:.3f} mS; -G_pair {-P.pair('ss_hot','G',W,P.f_eg('ss_hot'))*1e3:.2f} mS")
    T.append(f"C_tot          = {c0*1e12:.3f} pF at {F0/1e9:.2f} GHz; {chi*1e12:.3f} pF at f_hi {F_HI/1e9:.4f} GHz;"
             f" {clo*1e12:.3f} pF at f_lo {F_LO/1e9:.4f} GHz")
    T.append(f"C_pair         = {P.c_pair(W)*1e15:.1f} fF (tt, at f_hi); tuning-range line allows W <= {P.w_tune(L):.0f} um here")
    T.append(f"tunable C      = {(clo-chi)*1e12:.3f} pF = varactor swing {P.dcv*chi*1e15:.1f} fF + 3 bank steps of {P.dcb*chi*1e15:.1f} fF")
    T.append(f"varactor C     = {cv_min*1e15:.1f} to {cv_max*1e15:.1f} fF differential (ratio {P.r_var:.2f});"
             f" {n_var:.1f} unit pairs of pfet_01v8 4 x 2 um / 0.5 um")
    T.append(f"bank           = LSB {n_lsb:.2f} cells, MSB {2*n_lsb:.2f} cells of MIM 10x10 - nfet 60 um - MIM 10x10"
             f" (cell {cell_on*1e15:.1f} fF on / {cell_off*1e15:.1f} fF off)")
    T.append(f"fixed C        = pair {P.c_pair(W)*1e15:.1f} fF, buffer {BUF_SHARE*c0*1e15:.1f} fF, wiring/bottom plates {WIRE_SHARE*c0*1e15:.1f} fF,"
             f" varactor min {cv_min*1e15:.1f} fF, bank off {P.sh_bank_off*chi*1e15:.1f} fF,"
             f" padding {(chi - P.c_pair(W) - P.sh_buf_wire*chi - cv_min - P.sh_bank_off*chi)*1e15:.1f} fF")
    T.append(f"Leeson estimate= {pn:.1f} dBc/Hz at 1 MHz (tt, f0, band code {k_c}, VCTRL = VDD/2):"
             f" R_p {rp_c:.0f} ohm, Q_L {rp_c/(w2pi(F0)*L):.2f}, V0 {min(2/np.pi*I_T*rp_c, V_LIM):.3f} V")
    T.append(f"  noise: 4kT/R_p {4*K_B*T_TT/rp_c:.3e}, s_pair {sn:.3e} (gamma {gam_p:.2f}, gm {gm_p*1e3:.1f} mS/device),"
             f" s_tail/pi^2 {s_tail/np.pi**2:.3e} A^2/Hz")
    T.append(f"tank common mode (small signal, I_T/2 per device) = {vcm_tt:.3f} V tt, {vcm_ss:.3f} V ss_hot;"
             f" tail V_SD left = {1.2-vcm_tt:.3f} V tt, {1.08-vcm_ss:.3f} V ss_hot"
             f" (information: V_SD = 0.4 V at tt needs W >= {w_hr:.0f} um)")
    T.append("")
    T.append("[measured]")
    T.append(f"res_generic_m5 10 um strip: {m[('res','tt')]:.4f} ohm tt/27 C, {m[('res','ss_hot')]:.4f} ohm high/70 C; ratio {P.rratio:.4f}")
    T.append(f"pair C(W) at f_hi, tt = {P.cpair_fit[0]*1e18:.3f} aF/um * W + {P.cpair_fit[1]*1e15:.2f} fF (rms error {P.cpair_rms*1e15:.2f} fF)")
    T.append(f"varactor unit C(0.2 V) = {unit_c*1e15:.2f} fF; Cmax/Cmin over 0.2 .. VDD-0.2: tt {P.rv['tt']:.3f},"
             f" ss_hot {P.rv['ss_hot']:.3f}, ff {P.rv['ff']:.3f}; Q at 0.2 V, f0: tt {1/P.var_gc('tt',0.2,F0)*w2pi(F0):.0f},"
             f" ss_hot {1/P.var_gc('ss_hot',0.2,F0)*w2pi(F0):.0f}; Q at 0.6 V tt {1/P.var_gc('tt',0.6,F0)*w2pi(F0):.0f}")
    on, off = P.bank_gc("tt", F0)
    on_s, off_s = P.bank_gc("ss_hot", F0)
    T.append(f"bank cell: on/off ratio {P.r_bank:.2f}; Q on {w2pi(F0)/on:.1f} tt, {w2pi(F0)/on_s:.1f} ss_hot;"
             f" Q off {w2pi(F0)/off:.0f} tt, {w2pi(F0)/off_s:.0f} ss_hot")
    T.append(f"tail pfet_01v8_lvt 396 um / 0.35 um at I_T, V_SD 0.4 V (tt): V_SG {m['tail']['vsg']:.3f} V, gm {gm_t*1e3:.2f} mS,"
             f" s_tail {s_tail:.3e} A^2/Hz at 2 f0 (gamma {gam_t:.2f})")
    T.append("pair (tt | ss_hot), per device width W um: -G_pair mS at f_eg, -G_pair/W uS/um, C_pair fF at f_hi,"
             " C_pair/W fF/um, V_CM V, s_pair A^2/Hz at f0")
    for i, w in enumerate(m[("pair", "tt")]["w"]):
        row = [f"{w:5.0f}"]
        for c in ("tt", "ss_hot"):
            p = m[("pair", c)]
            g_ = -at_f(p['f'], p['G'], P.f_eg(c))[i]
            c_ = at_f(p['f'], p['C'], F_HI)[i]
            row.append(f"{g_*1e3:7.3f} {g_/w*1e6:6.1f} {c_*1e15:7.1f} {c_/w*1e15:5.3f}"
                       f" {p['vcm'][i]:6.3f} {p['sn'][i]:.3e}")
        T.append("  " + " | ".join(row))
    T.append("")
    T.append("[bands] (tt, shares of C_tot(f_hi) are the same at every L_d)")
    T.append(f"f_lo = {F_LO/1e9:.4f} GHz, f_hi = {F_HI/1e9:.4f} GHz, tunable share {P.span*100:.2f} % of C_tot(f_hi);"
             f" window {WINDOW/1e6:.0f} MHz inside one band")
    T.append(f"varactor swing {P.dcv*100:.2f} %, bank step {P.dcb*100:.2f} %; varactor max {P.sh_var_max*100:.2f} %,"
             f" min {P.sh_var_min*100:.2f} %; bank off {P.sh_bank_off*100:.2f} %, on {P.sh_bank_on*100:.2f} %;"
             f" buffer + wiring {P.sh_buf_wire*100:.2f} %; pair at most {P.sh_pair_max*100:.2f} %")
    for k, (fa, fb) in enumerate(P.bands):
        ov = "" if k == N_BANDS - 1 else f", overlap with band {k+1}: {(P.bands[k+1][1]-fa)/1e6:.1f} MHz"
        T.append(f"band {k}: {fa/1e9:.4f} .. {fb/1e9:.4f} GHz, span {(fb-fa)/1e6:.1f} MHz{ov}")
    T.append(f"Kvco band 0: tt {k_tt[0]/1e6:.0f} MHz/V (0.04 V steps), {k_tt[1]/1e6:.0f} MHz/V (five VCTRL points);"
             f" ff {k_ff[0]/1e6:.0f} / {k_ff[1]/1e6:.0f} MHz/V (budget {KVCO_BUDGET/1e6:.0f}, limit 370)"
             + ("" if k_ff[1] <= KVCO_BUDGET else "  OVER BUDGET"))
    T.append(f"varactor C per band span: {P.dcv*100:.2f} % of C_tot(f_hi) = {P.dcv*chi*1e15:.1f} fF at L_d = {L*1e9:.2f} nH,"
             f" the same swing in every band; band 2 (the narrowest with a lower neighbour) spans"
             f" {(P.bands[-2][1]-P.bands[-2][0])/1e6:.1f} MHz = {(P.bands[-2][1]-P.bands[-1][1])/1e6:.1f} MHz step"
             f" + {(P.bands[-1][1]-P.bands[-2][0])/1e6:.1f} MHz overlap"
             f" (>= {WINDOW/1e6:.0f})")
    T.append("")
    T.append("[lines] L_d nH: W (um) at EG(tt) = 2.5, at EG(ss_hot) = 1.8, tuning-range line; Leeson estimate on the lower EG line")
    for L_ in np.round(np.arange(0.8, 5.0001, 0.2), 2):
        i = int(np.argmin(np.abs(L_GRID - L_ * 1e-9)))
        wb = max(w_tt[i], w_ss[i]) if np.isfinite(w_tt[i]) and np.isfinite(w_ss[i]) else np.nan
        e = P.leeson(L_GRID[i], wb) if np.isfinite(wb) else np.nan
        T.append(f"  {L_:4.2f}: {w_tt[i]:7.1f} {w_ss[i]:7.1f} {w_tn[i]:8.1f}   {e:7.1f} dBc/Hz")
    text = "\n".join(T) + "\n"
    with open(os.path.join(HERE, "plane.txt"), "w") as fh:
        fh.write(text)
    print(text)

    plot(P, L_GRID, w_tt, w_ss, w_tn, w_hr, est, ok, best, stamp)
    return 0


def plot(P, Lg, w_tt, w_ss, w_tn, w_hr, est, ok, best, stamp):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    x = Lg * 1e9
    fig, ax = plt.subplots(figsize=(8, 6), dpi=100)
    ax.contourf(x, W_GRID, ok.T.astype(float), levels=[0.5, 1.5], colors=["#b8e0b8"], alpha=0.6)
    cs = ax.contour(x, W_GRID, est.T, levels=np.arange(-130, -99, 1), colors="0.45", linewidths=0.7)
    ax.clabel(cs, fmt="%d", fontsize=7)
    ax.plot(x, w_tt, "b-", lw=1.8, label=f"EG = {EG_TT} at tt")
    ax.plot(x, w_ss, "r-", lw=1.8, label=f"EG = {EG_SS} at ss_hot")
    ax.plot(x, w_tn, "k--", lw=1.8, label="tuning-range line (W max)")
    if np.isfinite(w_hr):
        ax.axhline(w_hr, color="m", ls=":", lw=1.4,
                   label="information: tail V_SD = 0.4 V at tt (small-signal common mode)")
    L, W, pn = best
    ax.plot([L * 1e9], [W], "k*", ms=14, label=f"design point {L*1e9:.2f} nH, {W:.0f} um: {pn:.1f} dBc/Hz")
    ax.set_xlim(x[0], x[-1])
    ax.set_yscale("log")
    ax.set_ylim(W_GRID[0], W_GRID[-1])
    ax.set_xlabel("coil inductance L_d, differential (nH)")
    ax.set_ylabel("pair width W per device (um), L = 0.15 um")
    ax.set_title("Resvane design plane: Leeson estimate at 1 MHz (dBc/Hz, grey), tt\n"
                 f"run {stamp}, python3 design/plane.py", fontsize=10)
    ax.grid(alpha=0.3)
    ax.legend(loc="lower left", fontsize=7.5, framealpha=0.9)
    fig.tight_layout()
    fig.savefig(os.path.join(HERE, "plane.png"))
    plt.close(fig)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (PlaneError, OSError, ValueError) as e:
        print(f"plane.py: {e}", file=sys.stderr)
        sys.exit(1)
