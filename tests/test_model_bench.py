"""benches/model/model_bench.py, its comparison step (--compare-only) on synthetic runs.

Transistor points tr_b{B}_v{K}.dat (time, tank) and model points va_b{B}_v{K}.dat (time, out), 4 band
codes x 9 control voltages, are sines of known frequency over the bench's 20 ns at ~10 ps steps
(linear interpolation of their crossings reads them within ~1e-5 of the truth); even K are fit
points, odd K check points. The bench must give 100 |f_va - f_tr| / f_tr over the check points.
"""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "model" / "model_bench.py"
if str(ROOT / "benches" / "model") not in sys.path:
    sys.path.insert(0, str(ROOT / "benches" / "model"))

import model_bench as mb  # noqa: E402


def base_freq():
    """Hz, (4, 9): band B at point K, 2.0 to 2.2 GHz falling with the band code."""
    return np.array([[2.0e9 + 25e6 * k - 60e6 * b for k in range(9)] for b in range(4)])


def write_runs(folder, write_wrdata, time_scale, f_tr, f_va, t_end=20e-9):
    for b in range(4):
        for k in range(9):
            t = time_scale(t_end, 10e-12, seed=100 + 9 * b + k)
            tank = 0.7 * np.sin(2 * math.pi * f_tr[b, k] * t + 0.3 * k)
            write_wrdata(folder / f"tr_b{b}_v{k}.dat", {"time": t, "tank": tank})
            t = time_scale(t_end, 10e-12, seed=200 + 9 * b + k)
            out = 0.35 * np.tanh(1.5 * np.sin(2 * math.pi * f_va[b, k] * t)) / np.tanh(1.5)
            write_wrdata(folder / f"va_b{b}_v{k}.dat", {"time": t, "out": out})


def compare_only(folder):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    proc = subprocess.run([sys.executable, str(BENCH), "--compare-only", "--dir", str(folder),
                           "--vdd", "1.2"], cwd=ROOT, env=env, capture_output=True, text=True,
                          timeout=120)
    fig = {}
    if proc.returncode == 0:
        for line in proc.stdout.splitlines():
            if line.strip() and not line.startswith("#"):
                name, _, val = line.partition("=")
                fig[name.strip()] = float(val)
    return proc, fig


def test_model_one_percent_above_gives_one(tmp_path, write_wrdata, time_scale):
    f_tr = base_freq()
    write_runs(tmp_path, write_wrdata, time_scale, f_tr, 1.01 * f_tr)
    proc, fig = compare_only(tmp_path)
    assert proc.returncode == 0, proc.stderr
    assert fig["freq_err_pct"] == pytest.approx(1.0, abs=2e-3)
    assert fig["fit_err_pct"] == pytest.approx(1.0, abs=2e-3)
    for b in range(4):
        assert fig[f"err_b{b}_pct"] == pytest.approx(1.0, abs=2e-3)
        for c, k in enumerate((1, 3, 5, 7)):
            assert fig[f"f_tr_b{b}_c{c}_ghz"] == pytest.approx(f_tr[b, k] / 1e9, rel=1e-5)
            assert fig[f"f_va_b{b}_c{c}_ghz"] == pytest.approx(1.01 * f_tr[b, k] / 1e9, rel=1e-5)


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_worst_band_and_point_in_both_orders(tmp_path, write_wrdata, time_scale, order):
    """Band order[0] is 0.5 % low at its first check point, band order[1] 0.8 % high at its last;
    the other bands 0.2 % high everywhere; a fit point of band 0 is 3 % off, which must not reach
    the check figures."""
    lo, hi = order
    f_tr = base_freq()
    ratio = np.full((4, 9), 1.002)
    ratio[lo, 1] = 0.995
    ratio[hi, 7] = 1.008
    ratio[0, 4] = 1.03
    write_runs(tmp_path, write_wrdata, time_scale, f_tr, ratio * f_tr)
    proc, fig = compare_only(tmp_path)
    assert proc.returncode == 0, proc.stderr
    assert fig["freq_err_pct"] == pytest.approx(0.8, abs=2e-3)
    assert fig[f"err_b{hi}_pct"] == pytest.approx(0.8, abs=2e-3)
    assert fig[f"err_b{lo}_pct"] == pytest.approx(0.5, abs=2e-3)
    others = [b for b in range(4) if b not in order]
    for b in others:
        assert fig[f"err_b{b}_pct"] == pytest.approx(0.2, abs=2e-3)
    assert fig["fit_err_pct"] == pytest.approx(3.0, abs=2e-3)


def test_compare_function_known_answers():
    f_tr = base_freq()
    f_va = f_tr.copy()
    f_va[3, 5] *= 0.99  # band 3, check point C = 2, 1 % low
    worst, per_band, fit_worst = mb.compare(f_tr, f_va)
    assert worst == pytest.approx(1.0, rel=1e-12)
    assert per_band == pytest.approx([0, 0, 0, 1.0], abs=1e-12)
    assert fit_worst == 0
    f_va[0, 2] *= 1.02  # a fit point only
    worst, per_band, fit_worst = mb.compare(f_tr, f_va)
    assert worst == pytest.approx(1.0, rel=1e-12)
    assert fit_worst == pytest.approx(2.0, rel=1e-12)


def test_compare_function_refuses_bad_input():
    f_tr = base_freq()
    with pytest.raises(mb.rm.MeasError):
        mb.compare(f_tr, f_tr[:3])
    bad = f_tr.copy()
    bad[2, 3] = np.nan
    with pytest.raises(mb.rm.MeasError):
        mb.compare(f_tr, bad)
    bad[2, 3] = -1.0
    with pytest.raises(mb.rm.MeasError):
        mb.compare(bad, f_tr)


def test_missing_model_run_fails(tmp_path, write_wrdata, time_scale):
    f_tr = base_freq()
    write_runs(tmp_path, write_wrdata, time_scale, f_tr, f_tr)
    (tmp_path / "va_b2_v5.dat").unlink()
    proc, _ = compare_only(tmp_path)
    assert proc.returncode != 0
    assert "va_b2_v5.dat: missing" in proc.stderr
    assert proc.stdout == ""


def test_garbled_transistor_run_fails(tmp_path, write_wrdata, time_scale):
    f_tr = base_freq()
    write_runs(tmp_path, write_wrdata, time_scale, f_tr, f_tr)
    path = tmp_path / "tr_b1_v3.dat"
    lines = path.read_text().splitlines()
    lines[40] = " 1.0e-10 garbled"
    path.write_text("\n".join(lines) + "\n")
    proc, _ = compare_only(tmp_path)
    assert proc.returncode != 0
    assert "tr_b1_v3.dat" in proc.stderr
    assert proc.stdout == ""


def test_short_run_fails(tmp_path, write_wrdata, time_scale):
    """A run that stopped early (a failed transient) is not measured over what it left."""
    f_tr = base_freq()
    write_runs(tmp_path, write_wrdata, time_scale, f_tr, f_tr)
    t = time_scale(15e-9, 10e-12, seed=7)
    write_wrdata(tmp_path / "tr_b0_v0.dat",
                 {"time": t, "tank": 0.7 * np.sin(2 * math.pi * f_tr[0, 0] * t)})
    proc, _ = compare_only(tmp_path)
    assert proc.returncode != 0
    assert "stops at 15 ns" in proc.stderr
