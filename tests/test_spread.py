"""design/spread.py on synthetic tune post.log files with known ratios."""

import subprocess
import sys

import pytest

from conftest import ROOT

SCRIPT = ROOT / "design" / "spread.py"
TT = {f"b{b}_v{k}": 2.0 + 0.1 * b + 0.03 * k for b in range(4) for k in range(5)}


def write_run(folder, corner, scale=1.0, drop=None, garble=None):
    d = folder / "spec" / "tune" / corner
    d.mkdir(parents=True)
    lines = [f"f_{k}_ghz = {v * scale:.6f}" for k, v in TT.items() if k != drop]
    lines.insert(3, "swing_b0_v0_mvpp = 1000.0")
    if garble:
        lines.append(f"f_{garble}_ghz = 2.1x")
    (d / "post.log").write_text("\n".join(lines) + "\n")


def run(*folders):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, folders)],
                          capture_output=True, text=True, timeout=60)


def figures(out):
    return {k.strip(): float(v) for k, _, v in
            (ln.partition("=") for ln in out.splitlines() if not ln.startswith("#") and "=" in ln)}


@pytest.mark.parametrize("order", [(0.95, 0.96), (0.96, 0.95)])
def test_known_spread_either_order(tmp_path, order):
    write_run(tmp_path, "tt")
    write_run(tmp_path, "slow_a", order[0])
    write_run(tmp_path, "slow_b", order[1])
    write_run(tmp_path, "fast", 1.03)
    r = run(tmp_path)
    assert r.returncode == 0, r.stderr
    fig = figures(r.stdout)
    assert fig["spread_lo_pct"] == pytest.approx(5.0, abs=1e-3)
    assert fig["spread_hi_pct"] == pytest.approx(3.0, abs=1e-3)


def test_corners_from_several_folders(tmp_path):
    write_run(tmp_path / "a", "tt")
    write_run(tmp_path / "a", "ss", 0.97)
    write_run(tmp_path / "b", "x_ff", 1.06)
    r = run(tmp_path / "a", tmp_path / "b")
    fig = figures(r.stdout)
    assert fig["spread_lo_pct"] == pytest.approx(3.0, abs=1e-3)
    assert fig["spread_hi_pct"] == pytest.approx(6.0, abs=1e-3)


@pytest.mark.parametrize("fault", ["no_tt", "missing_point", "garbled", "empty_folder", "twice"])
def test_bad_input_fails(tmp_path, fault):
    if fault != "no_tt":
        write_run(tmp_path, "tt")
    write_run(tmp_path, "ss", 0.96, drop="b2_v3" if fault == "missing_point" else None,
              garble="b1_v1" if fault == "garbled" else None)
    folders = [tmp_path]
    if fault == "empty_folder":
        (tmp_path / "empty").mkdir()
        folders.append(tmp_path / "empty")
    if fault == "twice":
        write_run(tmp_path / "again", "ss", 0.96)
        folders.append(tmp_path / "again")
    r = run(*folders)
    assert r.returncode != 0
    assert "error" in r.stderr
    assert "spread_lo_pct" not in r.stdout
