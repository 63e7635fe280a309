"""post/div2.py on synthetic runs with known answers (non-uniform time steps)."""

import math
from pathlib import Path

import numpy as np
import pytest

import resvane_meas as rm

ROOT = Path(__file__).resolve().parents[1]
CIRCUIT = ROOT / "circuit" / "resvane_div2.spice"
RUNS = {"1.5e9": 1.5e9, "2.14e9": 2.14e9, "3.0e9": 3.0e9}
T_END = 30e-9
T_EN = 5e-9
VDD = 1.2
AMP = 0.5
I_SUPPLY = 1.3e-3
IREF = 0.6
I_REF = 98.7e-6
CLOCK = 0.35
WRONG = 1.3  # free-running output frequency before lock, times f_in/2
CYCLES_BEFORE_LOCK = 3


def phase(t, fin, wrong=WRONG, cycles=CYCLES_BEFORE_LOCK):
    """Output phase from the enable edge: `cycles` periods at wrong * fin/2, then fin/2, with
    the change at a rising crossing of I."""
    fout = fin / 2
    t_lock = T_EN + cycles / (wrong * fout)
    return np.where(t < t_lock, 2 * math.pi * wrong * fout * (t - T_EN),
                    2 * math.pi * (cycles + fout * (t - t_lock))), t_lock


def run_columns(t, fin, skew_deg=0.0, ratio=2.0, amp_i=AMP, amp_q=AMP, swap=False):
    ph, _ = phase(t, fin * 2 / ratio)
    lag = math.radians(90.0 + skew_deg)
    vi = np.where(t < T_EN, 0.03, amp_i * np.sin(ph))
    vq = np.where(t < T_EN, 0.0, amp_q * np.sin(ph - lag))
    if swap:
        vi, vq = vq, vi
    en = np.clip((t - T_EN) / 100e-12 + 0.5, 0, 1) * VDD
    ivdd = I_SUPPLY * (1 + 0.2 * np.sin(2 * math.pi * fin * t))
    clock = CLOCK / 2 * np.sin(2 * math.pi * fin * t)
    iref = np.full(t.size, I_REF)
    return {"time": t, "en": en, "vi": vi, "vq": vq, "ivddd": ivdd, "ckin": clock, "iiref": iref}


def write_case(folder, write_wrdata, time_scale, main=None, others=None, nets=None, drop=None):
    t = time_scale(T_END, 2e-12, seed=7)
    for tag, fin in RUNS.items():
        kwargs = (main if tag == "2.14e9" else others) or {}
        cols = run_columns(t, fin, **kwargs)
        if drop and drop[0] == tag:
            del cols[drop[1]]
        write_wrdata(folder / f"div2_{tag}.dat", cols)
    devices = rm.subckt_mos_devices(CIRCUIT, "resvane_div2")
    names = sorted({d[k] for d in devices for k in rm.TERMINALS} | {"iref"})
    volts = {n: np.full(t.size, 0.6) for n in names}
    volts["vddd"] = np.full(t.size, VDD)
    volts["vssd"] = np.zeros(t.size)
    volts["iref"] = np.full(t.size, IREF)
    volts["cgp"] = 0.6 + 0.9 * np.sin(2 * math.pi * 1.07e9 * t)
    volts.update(nets or {})
    if drop and drop[0] == "nets":
        del volts[drop[1]]
    write_wrdata(folder / "div2v.dat", {"time": t, **volts})


def figures(tmp_path, write_wrdata, time_scale, run_post, **kwargs):
    write_case(tmp_path, write_wrdata, time_scale, **kwargs)
    return run_post("div2", tmp_path, vdd=VDD)


def test_known_answers(tmp_path, write_wrdata, time_scale, run_post):
    r = figures(tmp_path, write_wrdata, time_scale, run_post)
    assert r.rc == 0, r.stderr
    f = r.fig
    assert f["div_1g5"] == 1 and f["div_2g14"] == 1 and f["div_3g0"] == 1
    assert f["swing_i_mvpp"] == pytest.approx(2 * AMP * 1e3, rel=1e-3)
    assert f["swing_q_mvpp"] == pytest.approx(2 * AMP * 1e3, rel=1e-3)
    assert f["phase_q_deg"] == pytest.approx(90.0, abs=0.02)
    assert f["quad_err_deg"] < 0.02
    assert f["i_supply_ma"] == pytest.approx(I_SUPPLY * 1e3, rel=1e-3)
    assert f["iref_v"] == pytest.approx(IREF, abs=1e-6)
    assert f["iref_ua"] == pytest.approx(I_REF * 1e6, abs=1e-4)
    for key in ("1g5", "2g14", "3g0"):
        assert f[f"clk_pin_{key}_mvpp"] == pytest.approx(CLOCK * 1e3, rel=1e-3)
    assert f["vmax_v"] == pytest.approx(1.5, abs=1e-3)
    assert "# vmax_v: |VGB| of XMCT" in r.notes


def test_start_time(tmp_path, write_wrdata, time_scale, run_post):
    # I settles at t_lock + T, Q a quarter period later (its period across the lock is short)
    r = figures(tmp_path, write_wrdata, time_scale, run_post)
    period = 2 / 2.14e9
    _, t_lock = phase(np.array([0.0]), 2.14e9)
    assert r.fig["t_div_ns"] == pytest.approx((t_lock + 1.25 * period - T_EN) * 1e9, abs=2e-3)


@pytest.mark.parametrize("skew", [1.5, -1.5])
def test_quadrature_skew_both_signs(tmp_path, write_wrdata, time_scale, run_post, skew):
    r = figures(tmp_path, write_wrdata, time_scale, run_post, main={"skew_deg": skew})
    assert r.rc == 0, r.stderr
    assert r.fig["phase_q_deg"] == pytest.approx(90.0 + skew, abs=0.02)
    assert r.fig["quad_err_deg"] == pytest.approx(1.5, abs=0.02)


def test_swapped_i_and_q(tmp_path, write_wrdata, time_scale, run_post):
    r = figures(tmp_path, write_wrdata, time_scale, run_post, main={"swap": True})
    assert r.rc == 0, r.stderr
    assert r.fig["phase_q_deg"] == pytest.approx(270.0, abs=0.05)
    assert r.fig["quad_err_deg"] == pytest.approx(180.0, abs=0.05)


@pytest.mark.parametrize("amps", [(0.5, 0.4), (0.4, 0.5)])
def test_smaller_swing_either_output(tmp_path, write_wrdata, time_scale, run_post, amps):
    r = figures(tmp_path, write_wrdata, time_scale, run_post,
                main={"amp_i": amps[0], "amp_q": amps[1]})
    assert r.fig["swing_mvpp"] == pytest.approx(800.0, rel=1e-3)
    assert r.fig["swing_i_mvpp"] == pytest.approx(2e3 * amps[0], rel=1e-3)


@pytest.mark.parametrize("ratio", [3.0, 2.04])
def test_wrong_ratio(tmp_path, write_wrdata, time_scale, run_post, ratio):
    r = figures(tmp_path, write_wrdata, time_scale, run_post, others={"ratio": ratio})
    assert r.rc == 0, r.stderr
    assert r.fig["div_1g5"] == 0 and r.fig["div_3g0"] == 0
    assert r.fig["div_2g14"] == 1


def test_wrong_ratio_at_main_frequency_drops_its_figures(tmp_path, write_wrdata, time_scale,
                                                         run_post):
    r = figures(tmp_path, write_wrdata, time_scale, run_post, main={"ratio": 2.04})
    assert r.rc == 0, r.stderr
    assert r.fig["div_2g14"] == 0
    for name in ("swing_mvpp", "quad_err_deg", "t_div_ns", "i_supply_ma"):
        assert name not in r.fig
    assert "vmax_v" in r.fig


def test_supply_sign_wrong(tmp_path, write_wrdata, time_scale, run_post):
    write_case(tmp_path, write_wrdata, time_scale)
    cols = rm.read_wrdata(tmp_path / "div2_2.14e9.dat")
    cols["ivddd"] = -cols["ivddd"]
    write_wrdata(tmp_path / "div2_2.14e9.dat", cols)
    r = run_post("div2", tmp_path, vdd=VDD)
    assert r.rc == 0 and "i_supply_ma" not in r.fig


@pytest.mark.parametrize("drop", [("2.14e9", "vq"), ("1.5e9", "en"), ("3.0e9", "ckin"),
                                  ("2.14e9", "iiref"), ("nets", "cgp"), ("nets", "iref")])
def test_missing_trace_fails(tmp_path, write_wrdata, time_scale, run_post, drop):
    r = figures(tmp_path, write_wrdata, time_scale, run_post, drop=drop)
    assert r.rc != 0 and r.stdout == ""
    assert drop[1] in r.stderr


def test_missing_file_fails(tmp_path, write_wrdata, time_scale, run_post):
    write_case(tmp_path, write_wrdata, time_scale)
    (tmp_path / "div2_3.0e9.dat").unlink()
    r = run_post("div2", tmp_path, vdd=VDD)
    assert r.rc != 0 and "missing" in r.stderr


def test_garbled_file_fails(tmp_path, write_wrdata, time_scale, run_post):
    write_case(tmp_path, write_wrdata, time_scale)
    path = tmp_path / "div2_1.5e9.dat"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    r = run_post("div2", tmp_path, vdd=VDD)
    assert r.rc != 0 and r.stdout == ""


def test_other_run_of_nets_fails(tmp_path, write_wrdata, time_scale, run_post):
    write_case(tmp_path, write_wrdata, time_scale)
    cols = rm.read_wrdata(tmp_path / "div2v.dat")
    keep = cols["time"] < T_END - 1e-9
    write_wrdata(tmp_path / "div2v.dat", {k: v[keep] for k, v in cols.items()})
    r = run_post("div2", tmp_path, vdd=VDD)
    assert r.rc != 0 and "not the same run" in r.stderr


def test_subckt_devices_read_the_block():
    devices = rm.subckt_mos_devices(CIRCUIT, "resvane_div2")
    names = {d["name"].lower() for d in devices}
    assert {"xmdp", "xmct", "xmch", "xmps", "xsh2"} <= names
    hold = next(d for d in devices if d["name"].lower() == "xmh1")
    assert (hold["d"], hold["g"], hold["s"], hold["b"]) == ("in", "ip", "smh", "vssd")


def test_subckt_devices_refuse_a_missing_cell():
    with pytest.raises(rm.MeasError):
        rm.subckt_mos_devices(CIRCUIT, "resvane_div3")
