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
}
DI, DV = 2e-4, 0.01
# expected: k_ct = (2.15 - 2.13) GHz / (0.70 - 0.72) V; z_ct = 0.02 V / (2 DI); k_vc = 3.6 MHz / 0.02 V
K_CT, Z_CT, K_VC = -1e9, 50.0, 1.8e8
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


def test_then_the_estimate_runs(tmp_path, write_wrdata, time_scale, run_post):
    make_run(tmp_path, write_wrdata, time_scale)
    assert run_post("pnoise_ingredients", tmp_path).rc == 0
    r = run_post("pnoise", tmp_path)
    assert r.rc == 0, r.stderr
    fm_ct = K_CT ** 2 * s_tail(1e6) * Z_CT ** 2 / (2 * 1e12)
    assert r.fig["pn_fm_ct_dbc"] == pytest.approx(10 * math.log10(fm_ct), abs=0.1)


@pytest.mark.parametrize("missing", ["pn_tranp", "pn_ac"])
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
