"""Shared fixtures for the post-script tests: writing files in ngspice's wrdata layout, a
non-uniform time scale, and running a post script as the bench runs it."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
POST = ROOT / "post"
CASES = ROOT / "tests" / "cases" / "post"

if str(POST) not in sys.path:
    sys.path.insert(0, str(POST))


def _write_wrdata(path, columns):
    """Write {name: array} as ngspice wrdata does with wr_singlescale and wr_vecnames: a header
    of names, then one row per point, each value as ' % .8e' followed by a space."""
    names = list(columns)
    data = np.column_stack([np.asarray(columns[n], dtype=float) for n in names])
    with open(path, "w") as fh:
        fh.write("".join(f" {n:<15}" for n in names) + "\n")
        np.savetxt(fh, data, fmt="% .8e", delimiter=" ", newline=" \n")
    return Path(path)


def _time_scale(t_end, mean_step, seed=1):
    """Non-uniform time points from 0 to t_end: steps drawn uniformly in [0.4, 1.6] * mean_step."""
    rng = np.random.default_rng(seed)
    n = int(1.2 * t_end / mean_step) + 10
    t = np.concatenate(([0.0], np.cumsum(rng.uniform(0.4, 1.6, n) * mean_step)))
    t = t[t < t_end]
    return np.append(t, t_end)


def _figures(stdout):
    out = {}
    for line in stdout.splitlines():
        if line.startswith("#") or not line.strip():
            continue
        name, _, val = line.partition("=")
        out[name.strip()] = float(val)
    return out


class Result:
    def __init__(self, proc):
        self.rc = proc.returncode
        self.stdout = proc.stdout
        self.stderr = proc.stderr
        self.fig = _figures(proc.stdout) if proc.returncode == 0 else {}
        self.notes = [ln for ln in proc.stdout.splitlines() if ln.startswith("# ")]


def _run_post(script, run_dir=None, *args, vdd=1.2, temp=27.0, corner="tt", env_dir=True,
              extra_env=None):
    """Run post/SCRIPT.py from the project root as the bench does: SIGNOFF_DIR, SIGNOFF_VDD,
    SIGNOFF_TEMP and SIGNOFF_CORNER in the environment (and extra_env, a bench parameter's
    SIGNOFF_<NAME>), extra arguments after."""
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    if run_dir is not None and env_dir:
        env["SIGNOFF_DIR"] = str(run_dir)
    if vdd is not None:
        env["SIGNOFF_VDD"] = str(vdd)
    if temp is not None:
        env["SIGNOFF_TEMP"] = str(temp)
    env["SIGNOFF_CORNER"] = corner
    env.update(extra_env or {})
    env.setdefault("OPENBLAS_NUM_THREADS", "1")
    proc = subprocess.run([sys.executable, str(POST / f"{script}.py"), *map(str, args)],
                          cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)
    return Result(proc)


@pytest.fixture
def write_wrdata():
    return _write_wrdata


@pytest.fixture
def time_scale():
    return _time_scale


@pytest.fixture
def run_post():
    return _run_post


@pytest.fixture
def cases():
    return CASES
