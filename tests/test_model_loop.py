"""post/model_loop.py (the model's example loop) on synthetic model_loop.dat files with known answers:
a sine whose frequency steps from 2.10 GHz to (near) 2.14 GHz, on a non-uniform time scale."""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import model_loop as ml
import resvane_meas as rm

ROOT = Path(__file__).resolve().parents[1]
T_END = 800e-9
T_EN = 5e-9  # EN ramps 0 -> 1.2 V over 4.9..5.1 ns: crosses 0.6 V at 5 ns
F_FREE = 2.10e9
F_REF = 2.14e9
V_FREE, V_LOCK = 0.42, 0.5565


def _phase(t, steps):
    """Phase in cycles of a frequency that is F_FREE from t = 0 and steps to f at each (t_k, f)."""
    edges = [0.0] + [tk for tk, _ in steps]
    freqs = [F_FREE] + [f for _, f in steps]
    phi = np.zeros_like(t)
    acc = 0.0
    for k, (ta, f) in enumerate(zip(edges, freqs)):
        tb = edges[k + 1] if k + 1 < len(edges) else math.inf
        sel = (t >= ta) & (t < tb)
        phi[sel] = acc + f * (t[sel] - ta)
        acc += f * (min(tb, T_END) - ta)
    return phi


def write_loop(path, write_wrdata, time_scale, steps, drop=None, en_high=True):
    """model_loop.dat: out = e(t) 0.4 sin(2 pi phi), e rising from the enable edge with 10 ns;
    vctrl V_FREE until the first step, V_LOCK after it; 10 ps mean time step."""
    t = time_scale(T_END, 10e-12, seed=7)
    en = np.interp(t, [0, T_EN - 0.1e-9, T_EN + 0.1e-9, T_END], [0, 0, 1.2, 1.2]) if en_high \
        else np.zeros_like(t)
    env = np.where(t > T_EN, 1 - np.exp(-(t - T_EN) / 10e-9), 0.0)
    out = env * 0.4 * np.sin(2 * math.pi * _phase(t, steps))
    vctrl = np.where(t < steps[0][0], V_FREE, V_LOCK) if steps else np.full(t.size, V_FREE)
    cols = {"time": t, "out": out, "vctrl": vctrl, "en": en}
    if drop:
        del cols[drop]
    return write_wrdata(Path(path) / "model_loop.dat", cols)


def run_cli(dat):
    proc = subprocess.run([sys.executable, str(ROOT / "post" / "model_loop.py"), "--dat", str(dat)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
    fig = {}
    for line in proc.stdout.splitlines():
        if line.strip() and not line.startswith("#"):
            name, _, val = line.partition("=")
            fig[name.strip()] = float(val)
    return proc, fig


@pytest.mark.parametrize("t_step", [300e-9, 500e-9])
def test_step_to_reference(tmp_path, write_wrdata, time_scale, t_step):
    # The 10 ns running mean is within 1 MHz of 2.14 GHz once 39/40 of its span lies after the step:
    # lock at t_step + 9.75 ns, counted from the enable edge at 5 ns.
    dat = write_loop(tmp_path, write_wrdata, time_scale, [(t_step, F_REF)])
    proc, fig = run_cli(dat)
    assert proc.returncode == 0, proc.stderr
    assert fig["locked"] == 1
    assert fig["lock_time_ns"] == pytest.approx((t_step + 0.975 * ml.SPAN - T_EN) * 1e9, abs=0.3)
    assert fig["f_lock_ghz"] == pytest.approx(2.14, abs=2e-6)
    assert abs(fig["f_err_ppm"]) < 2
    assert fig["vctrl_final_v"] == pytest.approx(V_LOCK, abs=1e-6)


@pytest.mark.parametrize("ppm", [+150.0, -150.0])
def test_error_sign(tmp_path, write_wrdata, time_scale, ppm):
    # Locked 150 ppm (321 kHz, inside the 1 MHz band) above or below the reference.
    dat = write_loop(tmp_path, write_wrdata, time_scale, [(400e-9, F_REF * (1 + ppm * 1e-6))])
    proc, fig = run_cli(dat)
    assert proc.returncode == 0, proc.stderr
    assert fig["f_err_ppm"] == pytest.approx(ppm, abs=2)
    assert fig["f_lock_ghz"] == pytest.approx(2.14 * (1 + ppm * 1e-6), abs=2e-6)
    assert fig["locked"] == 1


@pytest.mark.parametrize("steps", [
    [],                                      # stays at 2.10 GHz
    [(300e-9, F_REF), (760e-9, F_FREE)],     # locks, then leaves the band before the end
    [(750e-9, F_REF)],                       # reaches it only 50 ns before the end (< 100 ns held)
    [(300e-9, F_REF + 2e6)],                 # settles 2 MHz off
])
def test_no_lock(tmp_path, write_wrdata, time_scale, steps):
    dat = write_loop(tmp_path, write_wrdata, time_scale, steps)
    proc, fig = run_cli(dat)
    assert proc.returncode == 2, proc.stderr
    assert fig["locked"] == 0
    assert "lock_time_ns" not in fig
    assert "# no lock" in proc.stdout


def test_lock_time_function():
    # |f - 2.14 GHz| = 3, 2, 1.5, then 0.5 MHz from tm = 3 ns: crosses 1 MHz at 2.5 ns.
    tm = np.arange(0, 200e-9, 1e-9)
    f = np.full(tm.size, F_REF + 0.5e6)
    f[:3] = F_REF - np.array([3e6, 2e6, 1.5e6])
    assert ml.lock_time(tm, f) == pytest.approx(2.5e-9)
    assert ml.lock_time(tm, np.full(tm.size, F_REF)) == 0.0
    f[-1] = F_REF + 1e6  # out of the band at the very end
    assert ml.lock_time(tm, f) is None


def test_missing_file(tmp_path):
    proc, _ = run_cli(tmp_path / "model_loop.dat")
    assert proc.returncode == 1
    assert proc.stdout == ""
    assert "missing" in proc.stderr


def test_garbled_file(tmp_path, write_wrdata, time_scale):
    dat = write_loop(tmp_path, write_wrdata, time_scale, [(300e-9, F_REF)])
    lines = dat.read_text().splitlines()
    lines[1000] = lines[1000].replace("e-", "x-", 1)
    dat.write_text("\n".join(lines) + "\n")
    proc, _ = run_cli(dat)
    assert proc.returncode == 1
    assert proc.stdout == ""
    with pytest.raises(rm.MeasError):
        ml.measure(dat)


@pytest.mark.parametrize("drop", ["out", "vctrl", "en"])
def test_missing_column(tmp_path, write_wrdata, time_scale, drop):
    dat = write_loop(tmp_path, write_wrdata, time_scale, [(300e-9, F_REF)], drop=drop)
    proc, _ = run_cli(dat)
    assert proc.returncode == 1
    assert drop in proc.stderr


def test_never_enabled(tmp_path, write_wrdata, time_scale):
    dat = write_loop(tmp_path, write_wrdata, time_scale, [(300e-9, F_REF)], en_high=False)
    proc, _ = run_cli(dat)
    assert proc.returncode == 1
    assert "EN" in proc.stderr


def test_plot_fails_on_missing_file(tmp_path):
    proc = subprocess.run([sys.executable, str(ROOT / "docs" / "plot_model_loop.py"), "--dat",
                           str(tmp_path / "none.dat"), "--out", str(tmp_path / "x.png")],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert proc.returncode == 1
    assert not (tmp_path / "x.png").exists()
