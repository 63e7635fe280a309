"""post/tune.py on 20 synthetic tune_b{B}_v{K}.dat files with known frequencies and swings."""

import math

import numpy as np
import pytest

# MHz, rows = band 0..3, columns = VCTRL 0.2, 0.4, 0.6, 0.8, 1.0 V at VDD = 1.2 V (0.2 V steps)
BASE = [
    [1980, 2010, 2040, 2070, 2100],  # margin min(2100 - 2170, 2110 - 1980) = -70
    [2080, 2110, 2140, 2170, 2200],  # margin min(30, 30) = +30
    [2150, 2190, 2230, 2270, 2300],  # margin min(130, -40) = -40
    [2250, 2290, 2330, 2370, 2400],  # margin min(230, -140) = -140
]
CYCLES = 17


def write_tune(path, write_wrdata, time_scale, fmhz=BASE, swing=None, special=None):
    """One file a point: ~17 cycles of a sine whose swing settles from 10 % above its value."""
    swing = swing or {}
    special = special or {}
    for b in range(4):
        for v in range(len(fmhz[b])):
            f = fmhz[b][v] * 1e6
            pp = swing.get((b, v), 1.0)
            t = time_scale(CYCLES / f, 3e-12, seed=10 * b + v)
            env = 1 + 0.1 * np.exp(-t / 0.3e-9)
            tank = pp / 2 * env * np.sin(2 * math.pi * f * t + 0.2 * b + 0.1 * v)
            kind = special.get((b, v))
            if kind == "ring":  # a kick that dies away in a tank of Q = 8
                tank = pp / 2 * np.exp(-math.pi * f * t / 8) * np.sin(2 * math.pi * f * t)
            elif kind == "flat":
                tank = 1e-9 * np.cos(2 * math.pi * 1e8 * t)
            write_wrdata(path / f"tune_b{b}_v{v}.dat", {"time": t, "tank": tank})


def test_frequencies_swing_cover_kvco(tmp_path, write_wrdata, time_scale, run_post):
    write_tune(tmp_path, write_wrdata, time_scale)
    r = run_post("tune", tmp_path, vdd=1.2)
    assert r.rc == 0, r.stderr
    for b in range(4):
        for v in range(5):
            assert r.fig[f"f_b{b}_v{v}_ghz"] == pytest.approx(BASE[b][v] / 1e3, rel=2e-6)
            assert r.fig[f"swing_b{b}_v{v}_mvpp"] == pytest.approx(1000.0, rel=2e-3)
    assert r.fig["cover_mhz"] == pytest.approx(30.0, abs=0.02)
    assert r.fig["kvco_mhz_v"] == pytest.approx(40 / 0.2, rel=1e-4)
    assert r.fig["swing_mvpp"] == pytest.approx(1000.0, rel=2e-3)


def test_cover_best_band_first_then_last(tmp_path, write_wrdata, time_scale, run_post):
    first = [list(row) for row in BASE]
    first[1] = [2100, 2120, 2140, 2160, 2180]  # band 1: min(10, 10) = 10
    first[0] = [2080, 2110, 2140, 2175, 2195]  # band 0: min(25, 30) = 25, the best
    write_tune(tmp_path, write_wrdata, time_scale, fmhz=first)
    assert run_post("tune", tmp_path).fig["cover_mhz"] == pytest.approx(25.0, abs=0.02)
    last = [list(row) for row in BASE]
    last[1] = [2100, 2120, 2140, 2160, 2180]  # 10
    last[3] = [2195, 2175, 2140, 2110, 2085]  # falling with VCTRL: min(25, 25) = 25, the best
    write_tune(tmp_path, write_wrdata, time_scale, fmhz=last)
    assert run_post("tune", tmp_path).fig["cover_mhz"] == pytest.approx(25.0, abs=0.02)


def test_folded_band_cannot_cover(tmp_path, write_wrdata, time_scale, run_post):
    # band 1 spans 2080..2200 MHz, which would hold the carrier, but folds back by 30 MHz
    fold = [list(row) for row in BASE]
    fold[1] = [2080, 2150, 2200, 2190, 2160]
    write_tune(tmp_path, write_wrdata, time_scale, fmhz=fold)
    r = run_post("tune", tmp_path)
    assert r.rc == 0, r.stderr
    assert r.fig["cover_mhz"] < 0
    assert r.fig["cover_mhz"] == pytest.approx(-30.0, abs=0.02)  # bands 0, 2, 3: -70, -40, -140


def test_small_reversal_counts_as_fold(tmp_path, write_wrdata, time_scale, run_post):
    small = [list(row) for row in BASE]
    small[1] = [2080, 2110, 2140, 2139, 2200]  # back by 1 MHz: margin -1, not +30
    write_tune(tmp_path, write_wrdata, time_scale, fmhz=small)
    r = run_post("tune", tmp_path)
    assert r.rc == 0, r.stderr
    assert r.fig["cover_mhz"] == pytest.approx(-1.0, abs=0.02)


@pytest.mark.parametrize("band", [0, 3])
def test_kvco_largest_in_either_end_band(tmp_path, write_wrdata, time_scale, run_post, band):
    f = [list(row) for row in BASE]
    f[band] = [f[band][0] + d for d in (0, 20, 90, 110, 130)]  # a 70 MHz step in 0.2 V
    f[3 - band] = [f[3 - band][0] + d for d in (0, 50, 100, 150, 200)]  # 50 MHz steps
    write_tune(tmp_path, write_wrdata, time_scale, fmhz=f)
    r = run_post("tune", tmp_path, vdd=1.2)
    assert r.rc == 0, r.stderr
    assert r.fig["kvco_mhz_v"] == pytest.approx(70 / 0.2, rel=1e-4)


def test_kvco_uses_the_supply(tmp_path, write_wrdata, time_scale, run_post):
    # at VDD = 1.08 V the control steps are (1.08 - 0.4)/4 = 0.17 V
    write_tune(tmp_path, write_wrdata, time_scale)
    r = run_post("tune", tmp_path, vdd=1.08)
    assert r.fig["kvco_mhz_v"] == pytest.approx(40 / 0.17, rel=1e-4)
    r = run_post("tune", tmp_path, "--vdd", 1.32, vdd=1.08)
    assert r.fig["kvco_mhz_v"] == pytest.approx(40 / 0.23, rel=1e-4)


@pytest.mark.parametrize("point", [(0, 0), (3, 4)])
def test_swing_smallest_first_then_last(tmp_path, write_wrdata, time_scale, run_post, point):
    other = (3, 4) if point == (0, 0) else (0, 0)
    write_tune(tmp_path, write_wrdata, time_scale, swing={point: 0.7, other: 0.8})
    r = run_post("tune", tmp_path)
    assert r.rc == 0, r.stderr
    assert r.fig["swing_mvpp"] == pytest.approx(700.0, rel=2e-3)


@pytest.mark.parametrize("kind", ["ring", "flat"])
def test_dead_point_withholds_the_figures_that_need_it(tmp_path, write_wrdata, time_scale,
                                                       run_post, kind):
    write_tune(tmp_path, write_wrdata, time_scale, special={(2, 3): kind})
    r = run_post("tune", tmp_path)
    assert r.rc == 0, r.stderr
    assert "f_b2_v3_ghz" not in r.fig
    assert "f_b2_v2_ghz" in r.fig
    for name in ("cover_mhz", "kvco_mhz_v", "swing_mvpp"):
        assert name not in r.fig
    assert any("b2_v3" in n for n in r.notes)


def test_cycles_option(tmp_path, write_wrdata, time_scale, run_post):
    write_tune(tmp_path, write_wrdata, time_scale)
    r = run_post("tune", tmp_path, "--cycles", 14)
    assert r.fig["cover_mhz"] == pytest.approx(30, abs=0.02)
    r = run_post("tune", tmp_path, "--cycles", 40)  # more cycles than the runs hold
    assert r.rc == 0
    assert "cover_mhz" not in r.fig


@pytest.mark.parametrize("fault", ["missing", "garbled", "no_tank", "empty"])
def test_bad_input_fails(tmp_path, write_wrdata, time_scale, run_post, fault):
    write_tune(tmp_path, write_wrdata, time_scale)
    p = tmp_path / "tune_b1_v2.dat"
    if fault == "missing":
        p.unlink()
    elif fault == "garbled":
        lines = p.read_text().splitlines(keepends=True)
        lines[100] = lines[100][:12] + "\n"
        p.write_text("".join(lines))
    elif fault == "no_tank":
        p.write_text(p.read_text().replace("tank", "tnak", 1))
    elif fault == "empty":
        p.write_text("")
    r = run_post("tune", tmp_path)
    assert r.rc != 0
    assert "tune_b1_v2.dat" in r.stderr
    assert r.stdout == ""  # no figure from a run that failed


# Nine control voltages (the review run of Kvco's peak): 0.1 V steps at VDD = 1.2 V. Band 0 has a
# steep step between its second and third point (70 MHz in 0.1 V: 700 MHz/V) that the five-point
# subset (every other point) sees only as 100 MHz in 0.2 V (500 MHz/V).
NINE = [[2000 + 20 * k + (70 - 20 if k >= 2 else 0) for k in range(9)]] + \
       [[2100 + 10 * k + 100 * b for k in range(9)] for b in range(1, 4)]


def test_nine_points_find_the_peak_between_five(tmp_path, write_wrdata, time_scale, run_post):
    write_tune(tmp_path, write_wrdata, time_scale, fmhz=NINE)
    r = run_post("tune", tmp_path, "--points", 9)
    assert r.rc == 0, r.stderr
    assert r.fig["kvco_mhz_v"] == pytest.approx(700.0, rel=1e-4)
    assert r.fig["f_b0_v8_ghz"] == pytest.approx(NINE[0][8] / 1e3, rel=2e-6)
    # the bench's npts reaches the script as $SIGNOFF_NPTS
    r = run_post("tune", tmp_path, extra_env={"SIGNOFF_NPTS": "9"})
    assert r.fig["kvco_mhz_v"] == pytest.approx(700.0, rel=1e-4)
    # the same files read as five points (the first five of nine, 0.2 V apart): 20 or 70 MHz per
    # 0.2 V step, so the steep step reads 350 MHz/V
    r = run_post("tune", tmp_path)
    assert r.fig["kvco_mhz_v"] == pytest.approx(350.0, rel=1e-4)


@pytest.mark.parametrize("fault", ["missing_ninth", "bad_env", "one_point"])
def test_nine_point_input_faults(tmp_path, write_wrdata, time_scale, run_post, fault):
    write_tune(tmp_path, write_wrdata, time_scale, fmhz=NINE)
    env, args = {"SIGNOFF_NPTS": "9"}, []
    if fault == "missing_ninth":
        (tmp_path / "tune_b2_v8.dat").unlink()
    elif fault == "bad_env":
        env = {"SIGNOFF_NPTS": "nine"}
    elif fault == "one_point":
        args = ["--points", 1]
    r = run_post("tune", tmp_path, *args, extra_env=env)
    assert r.rc != 0
    assert "error" in r.stderr
    assert r.stdout == ""
