"""post/pnoise_ingredients.py: the phase-noise bench's raw files reduced to the estimate's
ingredients, on synthetic files with known answers."""

import math

import numpy as np
import pytest

F0 = 2.14e9
TRAN = {  # name: (frequency, mean centre-tap voltage)
    "pn_tran0": (F0, 0.71),
    "pn_tranp": (2.15e9, 0.70),   # +DI into the tap: the tap falls, f rises -> k_ct < 0
    "pn_trann": (2.13e9, 0.72),
    "pn_tranvp": (2.1418e9, 0.71),
    "pn_tranvn": (2.1382e9, 0.71),
    "pn_trancp": (2.1392e9, 0.70),  # gates +10 mV: f falls -> k_cm < 0
    "pn_trancn": (2.1408e9, 0.72),
}
SUPPLY = {  # name: (frequency, mean centre-tap voltage, VDD)
    "pn_trandp": (2.1386e9, 0.712, 1.22),
    "pn_trandn": (2.1414e9, 0.708, 1.18),
}
DI, DV = 2e-4, 0.01
# expected: k_ct = (2.15 - 2.13) GHz / (0.70 - 0.72) V; z_ct = 0.02 V / (2 DI); k_vc = 3.6 MHz / 0.02 V
K_CT, Z_CT, K_VC = -1e9, 50.0, 1.8e8
# the pair's common mode: k_cm = (2.1392 - 2.1408) GHz / (+0.01 - -0.01) V;
# S = 1.2e-19 A^2/Hz / (0.03 + 0.05 S)^2 (not over gm1^2 + gm2^2 = 0.0034, nor 4 gm1 gm2, nor (i1 + i2)/2)
K_CM, S_ICM, GM1, GM2 = -8e7, 1.2e-19, 0.03, 0.05
S_CM = 1.875e-17
# pushing: (2.15 - 2.13) GHz / (2 x 0.2 mA) = +50 MHz/mA; (2.1386 - 2.1414) GHz / (1.22 - 1.18) V = -70 MHz/V
PUSH_I, PUSH_VDD = 50.0, -70.0
# the simulator's bookkeeping of the common-mode offset (pn_paircm.txt): netlisted delvto a_dvt0 =
# 3 mV and b_dvt0 = -2 mV, so that an offset taken from delvto alone, not from its change, fails
PAIRCM = {
    "a_w": 5.14e-6, "a_l": 1.5e-7, "a_m": 36, "a_dvt0": 0.003,
    "b_w": 5.14e-6, "b_l": 1.5e-7, "b_m": 36, "b_dvt0": -0.002,
    "p_a_dvt": -0.007, "p_b_dvt": -0.012, "p_a_vds": 1.1299, "p_a_vgs": 0.0294,
    "p_b_vds": 0.0270, "p_b_vgs": 1.1285, "p_tp": 1.1300, "p_tn": 0.0293,
    "n_a_dvt": 0.013, "n_b_dvt": 0.008, "n_a_vds": 0.3521, "n_a_vgs": 0.9012,
    "n_b_vds": 0.9020, "n_b_vgs": 0.3530, "n_tp": 0.3525, "n_tn": 0.9018,
    "r_a_dvt": 0.003, "r_b_dvt": -0.002,
    "c_gm1": GM1, "c_gm2": GM2, "c_w": 1.85e-4, "c_l": 1.5e-7,
}


def write_paircm(folder, **change):
    vals = dict(PAIRCM)
    for k, v in change.items():
        if v is None:
            vals.pop(k)
        else:
            vals[k] = v
    (folder / "pn_paircm.txt").write_text("".join(f"{k} = {v:.10e}\n" for k, v in vals.items()))
VPP = 2.0                      # tank amplitude 1 V peak
# tank: parallel R_t, L, C with the pair (-G_p, C_p) beside it
R_T, L_T, C_T, G_P, C_P = 250.0, 2.5e-9, 2.0e-12, 0.01, 0.2e-12
F_R = 1 / (2 * math.pi * math.sqrt(L_T * (C_T + C_P)))
Q_T = 2 * math.pi * F_R * (C_T + C_P) * R_T


def s_tail(f):
    return 1e-21 * (1 + 1e7 / f)


def make_run(folder, write_wrdata, time_scale, skip=None):
    for seed, (name, (f, vct)) in enumerate(TRAN.items(), start=1):
        if name == skip:
            continue
        t = time_scale(20e-9, 2e-12, seed=seed)
        write_wrdata(folder / f"{name}.dat", {"time": t, "tank": (VPP / 2) * np.sin(2 * np.pi * f * t),
                                              "ct": np.full_like(t, vct)})
    for seed, (name, (f, vct, vdd)) in enumerate(SUPPLY.items(), start=20):
        if name == skip:
            continue
        t = time_scale(20e-9, 2e-12, seed=seed)
        write_wrdata(folder / f"{name}.dat", {"time": t, "tank": (VPP / 2) * np.sin(2 * np.pi * f * t),
                                              "ct": np.full_like(t, vct), "vdd": np.full_like(t, vdd)})
    if skip != "pn_paircm":
        write_paircm(folder)
    f = np.linspace(1e9, 5e9, 801)
    w = 2 * np.pi * f
    ym = 1 / R_T + 1j * w * C_T + 1 / (1j * w * L_T) + (-G_P + 1j * w * C_P)
    yp = -G_P + 1j * w * C_P
    zm, zp = 1 / ym, 1 / yp
    if skip != "pn_ac":
        write_wrdata(folder / "pn_ac.dat", {"frequency": f, "zm_re": zm.real, "zm_im": zm.imag,
                                            "zp_re": zp.real, "zp_im": zp.imag})
    fn = np.logspace(np.log10(5e5), 10, 173)
    write_wrdata(folder / "pn_npair.dat", {"frequency": fn, "s_pair": np.full_like(fn, 4e-22)})
    write_wrdata(folder / "pn_ntail.dat", {"frequency": fn, "s_tail": s_tail(fn)})
    write_wrdata(folder / "pn_nvctrl.dat", {"frequency": fn, "s_vctrl": np.full_like(fn, 2e-17)})
    if skip != "pn_npaircm":
        # flicker-like: the density at 1 MHz is S_ICM, ten times less at 10 MHz
        write_wrdata(folder / "pn_npaircm.dat", {"frequency": fn, "s_paircm": S_ICM * 1e6 / fn})


def ingredients(folder):
    out = {}
    for line in (folder / "pnoise.txt").read_text().splitlines():
        if line.startswith("*") or not line.strip():
            continue
        k, _, v = line.partition("=")
        out[k.strip()] = float(v)
    return out


def test_known_answers(tmp_path, write_wrdata, time_scale, run_post):
    make_run(tmp_path, write_wrdata, time_scale)
    r = run_post("pnoise_ingredients", tmp_path)
    assert r.rc == 0, r.stderr
    v = ingredients(tmp_path)
    assert v["f0_hz"] == pytest.approx(F0, rel=1e-4)
    assert v["vpp_diff"] == pytest.approx(VPP, rel=0.01)
    assert v["rp_ohm"] == pytest.approx(R_T, rel=0.01)
    assert v["q_tank"] == pytest.approx(Q_T, rel=0.02)
    assert v["s_pair"] == pytest.approx(4e-22, rel=1e-3)
    assert v["s_tail"] == pytest.approx(s_tail(2 * F0), rel=0.01)   # at 2 f0, not f0
    assert v["fm_ct_k"] == pytest.approx(K_CT, rel=0.01)           # sign kept
    assert v["fm_ct_s"] == pytest.approx(s_tail(1e6) * Z_CT ** 2, rel=0.02)
    assert v["fm_vctrl_k"] == pytest.approx(K_VC, rel=0.01)
    assert v["fm_vctrl_s"] == pytest.approx(2e-17, rel=1e-3)
    assert r.fig["pni_z_ct_ohm"] == pytest.approx(Z_CT, rel=0.01)
    assert v["fm_paircm_k"] == pytest.approx(K_CM, rel=0.01)         # sign kept, offset from the change
    assert v["fm_paircm_s"] == pytest.approx(S_CM, rel=1e-3)         # at 1 MHz, over (gm1 + gm2)^2
    assert r.fig["pni_s_paircm_i"] == pytest.approx(S_ICM, rel=1e-3)
    assert r.fig["pni_gm_paircm"] == pytest.approx(GM1 + GM2, rel=1e-6)
    assert r.fig["push_i_mhz_ma"] == pytest.approx(PUSH_I, rel=0.01)
    assert r.fig["push_vdd_mhz_v"] == pytest.approx(PUSH_VDD, rel=0.01)
    assert "push_i_mhz_ma" not in v and "push_vdd_mhz_v" not in v  # datasheet figures, not ingredients


def test_pushing_signs_follow_the_runs(tmp_path, write_wrdata, time_scale, run_post):
    # the supply runs swapped (higher f at the higher VDD): the supply pushing turns positive
    make_run(tmp_path, write_wrdata, time_scale)
    t = time_scale(20e-9, 2e-12, seed=40)
    for name, f, vdd in (("pn_trandp", 2.1414e9, 1.22), ("pn_trandn", 2.1386e9, 1.18)):
        write_wrdata(tmp_path / f"{name}.dat", {"time": t, "tank": np.sin(2 * np.pi * f * t),
                                                "ct": np.full_like(t, 0.71), "vdd": np.full_like(t, vdd)})
    r = run_post("pnoise_ingredients", tmp_path)
    assert r.rc == 0, r.stderr
    assert r.fig["push_vdd_mhz_v"] == pytest.approx(-PUSH_VDD, rel=0.01)
    # a larger current nudge (--di twice as large) halves the current pushing
    r = run_post("pnoise_ingredients", tmp_path, "--di", 4e-4)
    assert r.rc == 0, r.stderr
    assert r.fig["push_i_mhz_ma"] == pytest.approx(PUSH_I / 2, rel=0.01)


def test_then_the_estimate_runs(tmp_path, write_wrdata, time_scale, run_post):
    make_run(tmp_path, write_wrdata, time_scale)
    assert run_post("pnoise_ingredients", tmp_path).rc == 0
    r = run_post("pnoise", tmp_path)
    assert r.rc == 0, r.stderr
    fm_ct = K_CT ** 2 * s_tail(1e6) * Z_CT ** 2 / (2 * 1e12)
    assert r.fig["pn_fm_ct_dbc"] == pytest.approx(10 * math.log10(fm_ct), abs=0.1)
    # (8e7)^2 * 1.875e-17 / (2 * 1e12) = 6e-14
    assert r.fig["pn_fm_paircm_dbc"] == pytest.approx(-132.218, abs=0.05)


@pytest.mark.parametrize("missing", ["pn_tranp", "pn_ac", "pn_trancn", "pn_trandp", "pn_npaircm",
                                     "pn_paircm"])
def test_missing_file_fails(tmp_path, write_wrdata, time_scale, run_post, missing):
    make_run(tmp_path, write_wrdata, time_scale, skip=missing)
    r = run_post("pnoise_ingredients", tmp_path)
    assert r.rc != 0 and r.stdout == ""
    assert not (tmp_path / "pnoise.txt").exists()


def test_garbled_file_fails(tmp_path, write_wrdata, time_scale, run_post):
    make_run(tmp_path, write_wrdata, time_scale)
    (tmp_path / "pn_ntail.dat").write_text(" frequency s_tail\n 1e6 abc\n")
    r = run_post("pnoise_ingredients", tmp_path)
    assert r.rc != 0 and r.stdout == ""


def test_no_oscillation_fails(tmp_path, write_wrdata, time_scale, run_post):
    make_run(tmp_path, write_wrdata, time_scale)
    t = time_scale(20e-9, 2e-12)
    write_wrdata(tmp_path / "pn_tran0.dat", {"time": t, "tank": 1e-3 * np.exp(-t / 2e-9), "ct": 0.7 + 0 * t})
    r = run_post("pnoise_ingredients", tmp_path)
    assert r.rc != 0


@pytest.mark.parametrize("change", [
    {"a_w": 5e-6, "a_m": 26},          # a bank switch, not a pair device
    {"b_l": 5e-7},                      # another length
    {"p_a_vds": 0.0293},                # a's drain on TN, not on TP
    {"n_b_vgs": 0.9018},                # b's gate on TN, not on TP
    {"p_b_dvt": -0.002},                # b not moved in the +dV run: not common mode
    {"p_a_dvt": 0.003, "p_b_dvt": -0.002, "n_a_dvt": 0.003, "n_b_dvt": -0.002},  # the alter failed
    {"r_a_dvt": -0.007},                # not restored after the runs
    {"c_gm2": 0.0},
    {"c_gm1": None},
    {"n_tp": None},
])
def test_paircm_bookkeeping_fails(tmp_path, write_wrdata, time_scale, run_post, change):
    make_run(tmp_path, write_wrdata, time_scale)
    write_paircm(tmp_path, **change)
    r = run_post("pnoise_ingredients", tmp_path)
    assert r.rc != 0 and r.stdout == ""
    assert "pn_paircm.txt" in r.stderr
    assert not (tmp_path / "pnoise.txt").exists()


@pytest.mark.parametrize("text", [
    "a_w = 5.14e-06\n",                                   # cut short
    "".join(f"{k} = {v}\n" for k, v in PAIRCM.items()).replace("a_m = 36", "a_m = thirty-six"),
    "".join(f"{k} = {v}\n" for k, v in PAIRCM.items()) + "a_w = 5.14e-06\n",  # given twice
    "Error: no such device or model name m.xdut.xcore.x0.msky130_fd_pr__nfet_01v8\n",
])
def test_paircm_garbled_fails(tmp_path, write_wrdata, time_scale, run_post, text):
    make_run(tmp_path, write_wrdata, time_scale)
    (tmp_path / "pn_paircm.txt").write_text(text)
    r = run_post("pnoise_ingredients", tmp_path)
    assert r.rc != 0 and r.stdout == ""


def test_supply_runs_without_a_nudge_fail(tmp_path, write_wrdata, time_scale, run_post):
    make_run(tmp_path, write_wrdata, time_scale)
    t = time_scale(20e-9, 2e-12, seed=41)
    write_wrdata(tmp_path / "pn_trandn.dat", {"time": t, "tank": np.sin(2 * np.pi * 2.1414e9 * t),
                                              "ct": np.full_like(t, 0.71), "vdd": np.full_like(t, 1.22)})
    r = run_post("pnoise_ingredients", tmp_path)
    assert r.rc != 0 and r.stdout == ""


def test_supply_run_without_its_level_fails(tmp_path, write_wrdata, time_scale, run_post):
    make_run(tmp_path, write_wrdata, time_scale)
    t = time_scale(20e-9, 2e-12, seed=42)
    write_wrdata(tmp_path / "pn_trandp.dat", {"time": t, "tank": np.sin(2 * np.pi * 2.1386e9 * t),
                                              "ct": np.full_like(t, 0.71)})
    r = run_post("pnoise_ingredients", tmp_path)
    assert r.rc != 0 and r.stdout == ""
    assert "vdd" in r.stderr
