"""model/fit.py: recovers a known cubic, keys runs by band code, refuses missing and garbled runs.

tests/cases/model_fit/fit_b{0..3}.txt are synthetic runs at VDD = 1.2 V, five control voltages from
0.2 to 1.0 V, f = 2.14 GHz / sqrt(s) with s = a0 + a1 x + a2 x^2 + a3 x^3, x = VCTRL - 0.6 V and the
coefficients of KNOWN below (their own header lines say the same).
"""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FIT = ROOT / "model" / "fit.py"
CASES = ROOT / "tests" / "cases"
GOOD = CASES / "model_fit"
if str(ROOT / "model") not in sys.path:
    sys.path.insert(0, str(ROOT / "model"))

import fit  # noqa: E402

KNOWN = {0: [0.98, -0.21, 0.03, 0.14], 1: [1.04, -0.22, 0.035, 0.18],
         2: [1.10, -0.24, 0.04, 0.24], 3: [1.17, -0.26, 0.03, 0.32]}


def run_fit(tmp_path, runs):
    out = tmp_path / "card.inc"
    proc = subprocess.run([sys.executable, str(FIT), "--out", str(out), *map(str, runs)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
    return proc, out


def card_params(path):
    params = {}
    for line in path.read_text().splitlines():
        if line.startswith("+"):
            key, val = line[1:].strip().split("=")
            params[key] = float(val)
    return params


def good_runs(order=(0, 1, 2, 3)):
    return [GOOD / f"fit_b{b}.txt" for b in order]


def test_recovers_a_known_cubic(tmp_path):
    proc, out = run_fit(tmp_path, good_runs())
    assert proc.returncode == 0, proc.stderr
    p = card_params(out)
    assert p["f_ref"] == 2.14e9
    assert p["vdd_fit"] == pytest.approx(1.2, abs=1e-12)
    assert p["v_mid"] == pytest.approx(0.6, abs=1e-12)
    assert p["x_lo"] == pytest.approx(-0.4, abs=1e-12)
    assert p["x_hi"] == pytest.approx(0.4, abs=1e-12)
    for b, coef in KNOWN.items():
        for j, a in enumerate(coef):
            assert p[f"b{b}_a{j}"] == pytest.approx(a, abs=1e-9), (b, j)
    assert "resvane_vco_fit resvane_vco" in out.read_text()
    for line in proc.stdout.splitlines():  # residuals of an exact cubic are zero
        name, _, val = line.partition("=")
        assert name.strip().startswith("fit_resid_b")
        assert float(val) < 1e-7


def test_model_equation_gives_the_runs_back():
    band, vdd, vctrl, freq, _ = fit.read_run(GOOD / "fit_b3.txt")
    coef = fit.fit_band(vctrl, freq, vdd / 2)
    assert fit.model_freq(coef, vctrl - vdd / 2) == pytest.approx(freq, rel=1e-10)
    # the curve falls with more capacitance: band 3 below band 0 at every point
    _, _, _, f0, _ = fit.read_run(GOOD / "fit_b0.txt")
    assert all(freq < f0)


def test_bands_keyed_by_code_not_order(tmp_path):
    proc, out = run_fit(tmp_path, good_runs())
    assert proc.returncode == 0, proc.stderr
    ref = card_params(out)
    # swapped order on the command line
    proc, out = run_fit(tmp_path, good_runs((3, 1, 0, 2)))
    assert proc.returncode == 0, proc.stderr
    assert card_params(out) == ref
    # file names without a band tag, given in reverse: the labels alone key them
    names = []
    for i, b in enumerate((3, 2, 1, 0)):
        dst = tmp_path / f"run{'abcd'[i]}.txt"
        shutil.copy(GOOD / f"fit_b{b}.txt", dst)
        names.append(dst)
    proc, out = run_fit(tmp_path, names)
    assert proc.returncode == 0, proc.stderr
    assert card_params(out) == ref
    assert card_params(out)["b3_a3"] == pytest.approx(0.32, abs=1e-9)


def test_missing_run_fails(tmp_path):
    proc, out = run_fit(tmp_path, good_runs((0, 1, 3)))
    assert proc.returncode != 0
    assert "band code(s) 2" in proc.stderr
    assert not out.exists()
    proc, _ = run_fit(tmp_path, [*good_runs((0, 1, 3)), tmp_path / "fit_b2.txt"])
    assert proc.returncode != 0
    assert "missing" in proc.stderr


def test_garbled_run_fails(tmp_path):
    runs = [GOOD / "fit_b0.txt", CASES / "model_fit_garbled" / "fit_b1.txt",
            GOOD / "fit_b2.txt", GOOD / "fit_b3.txt"]
    proc, out = run_fit(tmp_path, runs)
    assert proc.returncode != 0
    assert "not a number" in proc.stderr
    assert not out.exists()


def test_inconsistent_runs_fail(tmp_path):
    # a band given twice
    proc, _ = run_fit(tmp_path, [*good_runs(), GOOD / "fit_b2.txt"])
    assert proc.returncode != 0 and "twice" in proc.stderr
    # a label that disagrees with the file's band tag
    wrong = tmp_path / "fit_b0.txt"
    wrong.write_text((GOOD / "fit_b1.txt").read_text())
    proc, _ = run_fit(tmp_path, [wrong, *good_runs((1, 2, 3))])
    assert proc.returncode != 0 and "file name says band 0" in proc.stderr
    # a point without its frequency
    short = tmp_path / "fit_b3.txt"
    short.write_text("".join(ln for ln in (GOOD / "fit_b3.txt").read_text().splitlines(True)
                             if not ln.startswith("f_4_hz")))
    proc, _ = run_fit(tmp_path, [*good_runs((0, 1, 2)), short])
    assert proc.returncode != 0 and "vctrl_4 and f_4_hz" in proc.stderr
