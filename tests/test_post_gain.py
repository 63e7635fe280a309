"""post/gain.py on 12 synthetic .ac sweeps: a parallel RLC tank and a negative-conductance pair."""

import math

import numpy as np
import pytest

L_D = 2e-9  # differential coil, H
C_PAIR = 0.4e-12  # pair's differential capacitance, F
G_TANK = 1 / 400  # tank loss at 2.14 GHz, S; scales as (2.14 GHz / f)^2 like a coil's


def fres_ghz(b, v):
    return 2.0 + 0.05 * b + 0.02 * v


def write_gain(path, write_wrdata, eg=None, gtank_scale=1.0, sweep=(1.8e9, 2.6e9),
               complex_cols=False):
    """Each point: Y_pair = -eg * G_tank(f_r) + j w C_pair, Y_macro = Y_pair + G_tank(f) +
    j (w C_tank - 1/(w L_D)) with C_tank + C_pair resonating with L_D at fres_ghz(b, v)."""
    eg = eg or {}
    f = np.linspace(sweep[0], sweep[1], 201)
    w = 2 * math.pi * f
    for b in range(4):
        for v in range(3):
            fr = fres_ghz(b, v) * 1e9
            c_tot = 1 / ((2 * math.pi * fr) ** 2 * L_D)
            g_tank = gtank_scale * G_TANK * (2.14e9 / f) ** 2
            g_pair = -eg.get((b, v), 2.5) * G_TANK * (2.14e9 / fr) ** 2
            yp = g_pair + 1j * w * C_PAIR
            ym = yp + g_tank + 1j * (w * (c_tot - C_PAIR) - 1 / (w * L_D))
            zm, zp = 1 / ym, 1 / yp
            if complex_cols:
                cols = {"frequency": f, "zm": zm.real, "zm ": zm.imag,
                        "zp": zp.real, "zp ": zp.imag}
            else:
                cols = {"frequency": f, "zm_re": zm.real, "zm_im": zm.imag,
                        "zp_re": zp.real, "zp_im": zp.imag}
            write_wrdata(path / f"gain_b{b}_v{v}.dat", cols)


def test_excess_gain_and_resonance(tmp_path, write_wrdata, run_post):
    write_gain(tmp_path, write_wrdata)
    r = run_post("gain", tmp_path)
    assert r.rc == 0, r.stderr
    for b in range(4):
        for v in range(3):
            assert r.fig[f"eg_b{b}_v{v}"] == pytest.approx(2.5, rel=1e-3)
            assert r.fig[f"fres_b{b}_v{v}_ghz"] == pytest.approx(fres_ghz(b, v), rel=1e-5)
    assert r.fig["excess_gain"] == pytest.approx(2.5, rel=1e-3)


@pytest.mark.parametrize("worst,other", [((0, 0), (3, 2)), ((3, 2), (0, 0))])
def test_smallest_first_then_last(tmp_path, write_wrdata, run_post, worst, other):
    write_gain(tmp_path, write_wrdata, eg={worst: 1.6, other: 1.7, (1, 1): 3.0})
    r = run_post("gain", tmp_path)
    assert r.rc == 0, r.stderr
    assert r.fig["excess_gain"] == pytest.approx(1.6, rel=1e-3)
    assert r.fig["eg_b1_v1"] == pytest.approx(3.0, rel=1e-3)


def test_pair_that_does_not_amplify_gives_negative_gain(tmp_path, write_wrdata, run_post):
    write_gain(tmp_path, write_wrdata, eg={(2, 1): -0.5})
    r = run_post("gain", tmp_path)
    assert r.rc == 0, r.stderr
    assert r.fig["excess_gain"] == pytest.approx(-0.5, rel=1e-3)


def test_complex_vectors_as_written_by_wrdata(tmp_path, write_wrdata, run_post):
    write_gain(tmp_path, write_wrdata, complex_cols=True)
    for p in tmp_path.glob("gain_*.dat"):
        text = p.read_text().splitlines(keepends=True)
        text[0] = " frequency       zm              zm              zp              zp\n"
        p.write_text("".join(text))
    r = run_post("gain", tmp_path)
    assert r.rc == 0, r.stderr
    assert r.fig["excess_gain"] == pytest.approx(2.5, rel=1e-3)


def test_no_resonance_in_the_sweep_fails(tmp_path, write_wrdata, run_post):
    write_gain(tmp_path, write_wrdata, sweep=(2.3e9, 2.6e9))  # every f_r is under 2.3 GHz
    r = run_post("gain", tmp_path)
    assert r.rc != 0
    assert "resonance" in r.stderr


@pytest.mark.parametrize("scale", [0.0, -1.0])
def test_tank_without_loss_fails(tmp_path, write_wrdata, run_post, scale):
    write_gain(tmp_path, write_wrdata, gtank_scale=scale)
    r = run_post("gain", tmp_path)
    assert r.rc != 0
    assert "G_tank" in r.stderr


@pytest.mark.parametrize("fault", ["missing", "garbled", "no_zp", "empty"])
def test_bad_input_fails(tmp_path, write_wrdata, run_post, fault):
    write_gain(tmp_path, write_wrdata)
    p = tmp_path / "gain_b3_v2.dat"
    if fault == "missing":
        p.unlink()
    elif fault == "garbled":
        p.write_text(p.read_text().replace("e+09", "e+O9", 1))
    elif fault == "no_zp":
        p.write_text(p.read_text().replace("zp_re", "zq_re", 1))
    elif fault == "empty":
        p.write_text("")
    r = run_post("gain", tmp_path)
    assert r.rc != 0
    assert "gain_b3_v2.dat" in r.stderr
    assert r.stdout == ""  # no figure from a run that failed
