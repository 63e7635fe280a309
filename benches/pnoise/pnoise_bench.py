"""Resvane pnoise bench: the phase-noise estimate at 2.11, 2.14 and 2.17 GHz in the covering code."""

import math
import os
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
if str(ROOT / "post") not in sys.path:
    sys.path.insert(0, str(ROOT / "post"))

import numpy as np  # noqa: E402

import pnoise  # noqa: E402
import pnoise_ingredients  # noqa: E402
import resvane_meas as rm  # noqa: E402
import tune  # noqa: E402

CODES = 4
GRID = 5  # control voltages per code, as the tune bench
TARGETS_MHZ = (2110, 2140, 2170)
TOL_HZ = 1e6
MAX_RUNS = 4  # refinement runs per target
POINT_TOL_HZ = 2e6  # the point deck's own f0 against its target
CYCLES = 16
POINT_CYCLES = 12
T_STOP = 20e-9
FIXTURES = ("resvane_pair", "resvane_tail")
FIELD = re.compile(r"@[A-Z_]+@")
PAIR_MODEL = "sky130_fd_pr__nfet_01v8"


# search

def band_margins(curves):
    """{code: frequencies in Hz over rising VCTRL} -> {code: margin in MHz} (rm.band_margin)."""
    return {c: rm.band_margin(np.asarray(f, dtype=float) / 1e6) for c, f in curves.items()}


def candidates(ends):
    """The codes worth a whole curve, from each code's frequencies at the two ends of the control
    range: those whose end-to-end span covers 2.11-2.17 GHz. A code left out has a negative
    margin on any grid, so it can never be the tune bench's covering code."""
    margins = band_margins(ends)
    picked = [c for c, m in margins.items() if m >= 0]
    if not picked:
        spans = ", ".join(f"code {c} {min(f) / 1e6:.1f}..{max(f) / 1e6:.1f} MHz"
                          for c, f in ends.items())
        raise rm.MeasError(f"no code spans 2110-2170 MHz over the control range ({spans})")
    return picked


def covering_code(curves):
    """(code, margin in MHz): the code with the largest band margin, as the tune bench's
    cover_mhz chooses it; a negative best margin fails."""
    margins = band_margins(curves)
    code = max(margins, key=margins.get)
    if margins[code] < 0:
        raise rm.MeasError(f"no code covers 2110-2170 MHz: the best margin is "
                           f"{margins[code]:.4g} MHz (code {code})")
    return code, margins[code]


def find_vctrl(target, volts, freqs, run, tol=TOL_HZ, max_runs=MAX_RUNS):
    """VCTRL at which `run` (VCTRL -> Hz) gives `target` within `tol`, in a code whose grid
    (volts rising, freqs strictly monotone) brackets the target. The first guess interpolates
    between the bracketing grid points, each later one is the secant through the last two runs,
    or the bracket's own interpolation when the secant leaves the bracket. Returns (VCTRL, f,
    runs made); a grid point within `tol` is taken as it is, with no run."""
    v = np.asarray(volts, dtype=float)
    f = np.asarray(freqs, dtype=float)
    if v.ndim != 1 or v.shape != f.shape or v.size < 2:
        raise rm.MeasError(f"{v.size} control voltages against {f.size} frequencies")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(f))):
        raise rm.MeasError("a grid point is missing or not finite")
    if not np.all(np.diff(v) > 0):
        raise rm.MeasError("the grid's control voltages do not rise")
    step = np.diff(f)
    if not (np.all(step > 0) or np.all(step < 0)):
        raise rm.MeasError(f"the code folds over {v[0]:.4g}..{v[-1]:.4g} V "
                           f"({', '.join(f'{x / 1e6:.1f}' for x in f)} MHz)")
    err = f - target
    near = np.flatnonzero(np.abs(err) <= tol)
    if near.size:
        k = int(near[np.argmin(np.abs(err[near]))])
        return float(v[k]), float(f[k]), 0
    cross = np.flatnonzero(np.sign(err[:-1]) != np.sign(err[1:]))
    if cross.size != 1:
        raise rm.MeasError(f"{target / 1e6:.6g} MHz lies outside the code's "
                           f"{f.min() / 1e6:.6g}..{f.max() / 1e6:.6g} MHz "
                           f"over {v[0]:.4g}..{v[-1]:.4g} V")
    k = int(cross[0])
    low, high = (v[k], err[k]), (v[k + 1], err[k + 1])
    older, newer = low, high

    def secant(a, b):
        return a[0] - a[1] * (b[0] - a[0]) / (b[1] - a[1]) if b[1] != a[1] else None

    for n in range(1, max_runs + 1):
        x = secant(older, newer)
        if x is None or not low[0] < x < high[0]:
            x = secant(low, high)
        fx = float(run(x))
        if not math.isfinite(fx):
            raise rm.MeasError(f"the run at {x:.5g} V gave {fx} Hz")
        e = fx - target
        if abs(e) <= tol:
            return float(x), fx, n
        if min(low[1], high[1]) - tol > e or e > max(low[1], high[1]) + tol:
            raise rm.MeasError(f"{fx / 1e6:.6g} MHz at {x:.5g} V lies outside "
                               f"{(low[1] + target) / 1e6:.6g}..{(high[1] + target) / 1e6:.6g} MHz "
                               f"of {low[0]:.5g}..{high[0]:.5g} V: the code folds between grid points")
        if np.sign(e) == np.sign(low[1]):
            low = (x, e)
        else:
            high = (x, e)
        older, newer = newer, (x, e)
    raise rm.MeasError(f"no VCTRL within {tol / 1e6:g} MHz of {target / 1e6:.6g} MHz in "
                       f"{max_runs} runs (last {x:.5g} V, {fx / 1e6:.6g} MHz)")


def worst_point(estimates):
    """The key of the highest estimate in {key: dBc/Hz}."""
    if not estimates:
        raise rm.MeasError("no point to judge")
    bad = [k for k, x in estimates.items() if not math.isfinite(x)]
    if bad:
        raise rm.MeasError(f"the estimate at {bad[0]} came out {estimates[bad[0]]}")
    return max(estimates, key=estimates.get)


def measure_run(path):
    """Frequency (Hz) of one search run over its last whole cycles, as the tune bench measures
    it; a run that stopped early or whose oscillation dies away fails."""
    cols = rm.read_wrdata(path)
    (t,) = rm.need_columns(cols, ["time"], path)
    t = rm.check_time(t, path)
    if not t[-1] >= T_STOP * (1 - 1e-6):
        raise rm.MeasError(f"{path}: the run stops at {t[-1] * 1e9:.4g} ns, before "
                           f"{T_STOP * 1e9:g} ns")
    f, _, why = tune.measure_point(path, CYCLES)
    if f is None:
        raise rm.MeasError(f"{path}: no frequency: {why}")
    return f


# simulation

def render(template, out, fields):
    """Write `template` with every @NAME@ replaced from `fields` to `out`, beside a .spiceinit
    for the kit's multi-finger devices. A field left unfilled fails."""
    text = Path(template).read_text()
    for key, val in fields.items():
        text = text.replace(f"@{key}@", str(val))
    left = FIELD.search(text)
    if left:
        raise rm.MeasError(f"{Path(template).name}: field {left.group(0)} left unfilled")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    (out.parent / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    out.write_text(text)
    return out

def _env_file(name):
    value = os.environ.get(name, "").strip()
    if not value:
        raise rm.MeasError(f"${name} is not set")
    path = Path(value)
    if not path.is_file():
        raise rm.MeasError(f"${name} = {path}: no such file")
    return path.resolve()


def netlist_cells(path):
    names = set()
    for line in path.read_text(errors="replace").splitlines():
        parts = line.split()
        if len(parts) >= 2 and parts[0].lower() == ".subckt":
            names.add(parts[1].lower())
    missing = {"resvane_core", "resvane_ind"} - names
    if missing:
        raise rm.MeasError(f"$SIGNOFF_NETLIST = {path} defines no {', '.join(sorted(missing))}")
    return names


def pair_devices(path):
    """The two pair devices of the extracted core, as ngspice names its instances (lower case):
    (a, b) with a's drain on TP and gate on TN, b the reverse, source and bulk on VSS. Magic numbers
    its instances anew whenever the layout changes, so they are found by their nets. Anything but
    exactly one of each fails."""
    found = {"a": [], "b": []}
    inside = False
    for line in path.read_text(errors="replace").splitlines():
        parts = line.split()
        if not parts:
            continue
        head = parts[0].lower()
        if head == ".subckt":
            inside = len(parts) > 1 and parts[1].lower() == "resvane_core"
            continue
        if head == ".ends":
            inside = False
            continue
        if not (inside and head.startswith("x") and len(parts) >= 6
                and parts[5].lower() == PAIR_MODEL):
            continue
        drain, gate, source, bulk = (n.upper() for n in parts[1:5])
        if (source, bulk) != ("VSS", "VSS"):
            continue
        if (drain, gate) == ("TP", "TN"):
            found["a"].append(head)
        elif (drain, gate) == ("TN", "TP"):
            found["b"].append(head)
    for key, nets in (("a", "drain TP, gate TN"), ("b", "drain TN, gate TP")):
        if len(found[key]) != 1:
            raise rm.MeasError(f"{path}: {len(found[key])} pair devices with {nets} in resvane_core "
                               f"({', '.join(found[key]) or 'none'}), not one")
    return found["a"][0], found["b"][0]


def jobs_from_env():
    text = os.environ.get("RESVANE_JOBS", "3").strip() or "3"
    try:
        jobs = int(text)
    except ValueError:
        raise rm.MeasError(f"$RESVANE_JOBS = {text!r} is not a whole number") from None
    if jobs < 1:
        raise rm.MeasError(f"$RESVANE_JOBS = {jobs} runs nothing")
    return jobs


class Bench:
    def __init__(self, folder, vdd, jobs):
        self.folder = folder
        self.vdd = vdd
        self.slots = threading.Semaphore(jobs)
        self.jobs = jobs
        header = _env_file("SIGNOFF_HEADER")
        netlist = _env_file("SIGNOFF_NETLIST")
        cells = netlist_cells(netlist)
        fixtures = "\n".join(f".include {ROOT}/circuit/{c}.spice" for c in FIXTURES if c not in cells)
        pair_a, pair_b = pair_devices(netlist)
        self.fields = {"HEADER": header, "NETLIST": netlist, "ROOT": ROOT, "FIXTURES": fixtures,
                       "PAIR_A": pair_a, "PAIR_B": pair_b}
        self.runs = 0
        self.run_seconds = 0.0
        self.count = threading.Lock()

    def render(self, template, out, **fields):
        return render(HERE / template, out, {**self.fields, **fields})

    def ngspice(self, deck):
        """Run one deck in its folder; a non-zero exit or an error line in its log fails."""
        log = deck.with_suffix(".log")
        with self.slots:
            start = time.monotonic()
            with open(log, "w") as fh:
                rc = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=fh,
                                    stderr=subprocess.STDOUT).returncode
            spent = time.monotonic() - start
        with self.count:
            self.runs += 1
            self.run_seconds += spent
        text = log.read_text(errors="replace")
        bad = [ln for ln in text.splitlines()
               if ln.lower().startswith(("error", "fatal")) or "timestep too small" in ln.lower()]
        if rc != 0 or bad:
            why = f"exit {rc}" if rc != 0 else bad[0].strip()
            raise rm.MeasError(f"ngspice failed on {deck.relative_to(self.folder)} ({why})")

    def search_run(self, code, vctrl, name):
        deck = self.render("search.sp", self.folder / f"{name}.sp", BAND=code, VCTRL=repr(float(vctrl)),
                           NAME=name)
        self.ngspice(deck)
        return measure_run(self.folder / f"{name}.dat")

    def grid(self, points):
        """Search runs at (code, K) grid points, `jobs` at once: {(code, K): Hz}."""
        volts = rm.vctrl_points(self.vdd, GRID)
        with ThreadPoolExecutor(max_workers=self.jobs) as pool:
            freqs = pool.map(lambda p: self.search_run(p[0], volts[p[1]], f"s_c{p[0]}_v{p[1]}"), points)
            return dict(zip(points, freqs))

    def point(self, code, target_mhz, curve):
        volts = rm.vctrl_points(self.vdd, GRID)
        tries = iter(range(1, MAX_RUNS + 1))

        def run(v):
            return self.search_run(code, v, f"s_c{code}_t{target_mhz}_{next(tries)}")

        vctrl, f_search, runs = find_vctrl(target_mhz * 1e6, volts, curve, run)
        values, extra = self.estimate_at(code, vctrl, f"p{target_mhz}")
        if abs(values["f0_hz"] - target_mhz * 1e6) > POINT_TOL_HZ:
            raise rm.MeasError(f"p{target_mhz}: the point's own run gives {values['f0_hz'] / 1e6:.6g} "
                               f"MHz at {vctrl:.5g} V, not within {POINT_TOL_HZ / 1e6:g} MHz of "
                               f"{target_mhz} MHz")
        return {"code": code, "vctrl": vctrl, "f_search": f_search, "runs": runs,
                "values": values, "extra": extra}

    def estimate_at(self, code, vctrl, name):
        """The point deck at (code, VCTRL) in its own folder, reduced to the estimate's
        ingredients: (values, extra) of pnoise_ingredients.ingredients."""
        sub = self.folder / name
        self.ngspice(self.render("point.sp", sub / "point.sp", BAND=code, VCTRL=repr(float(vctrl))))
        values, extra = pnoise_ingredients.ingredients(sub, POINT_CYCLES)
        pnoise_ingredients.write_ingredients(sub, values)
        return values, extra


def simulate(folder, vdd, jobs):
    bench = Bench(folder, vdd, jobs)
    t0 = time.monotonic()

    ends = bench.grid([(c, k) for c in range(CODES) for k in (0, GRID - 1)])
    picked = candidates({c: (ends[(c, 0)], ends[(c, GRID - 1)]) for c in range(CODES)})
    inner = bench.grid([(c, k) for c in picked for k in range(1, GRID - 1)])
    curves = {c: [{**ends, **inner}[(c, k)] for k in range(GRID)] for c in picked}
    code, margin = covering_code(curves)
    t1 = time.monotonic()

    with ThreadPoolExecutor(max_workers=len(TARGETS_MHZ)) as pool:
        found = pool.map(lambda m: bench.point(code, m, curves[code]), TARGETS_MHZ)
        points = dict(zip(TARGETS_MHZ, found))
    t2 = time.monotonic()
    return {"code": code, "margin": margin, "curve": curves[code], "points": points,
            "seconds": (t1 - t0, t2 - t1), "runs": bench.runs, "run_seconds": bench.run_seconds}


def report(result, temp_c, vdd, jobs):
    estimates = {}
    for target, p in result["points"].items():
        figures, notes = pnoise.estimate(p["values"], temp_c)
        p["figures"], p["notes"] = figures, notes
        estimates[target] = figures["pn1m_est_dbc"]
    worst = worst_point(estimates)
    w = result["points"][worst]

    volts = rm.vctrl_points(vdd, GRID)
    curve = ", ".join(f"{v:.3f} V {f / 1e6:.1f}" for v, f in zip(volts, result["curve"]))
    rm.note(f"covering code {result['code']}, margin {result['margin']:.1f} MHz; its curve (MHz): {curve}")
    rm.note(f"worst point: {worst} MHz, code {w['code']}, VCTRL {w['vctrl']:.4f} V, "
            f"f {w['values']['f0_hz'] / 1e9:.5f} GHz: {estimates[worst]:.2f} dBc/Hz")
    for text in w["notes"]:
        rm.note(text)
    search_s, point_s = result["seconds"]
    rm.note(f"seconds: search {search_s:.1f}, points {point_s:.1f}; {result['runs']} ngspice runs, "
            f"{jobs} at once, {result['run_seconds']:.0f} run-seconds")
    rm.emit("pn1m_est_dbc", estimates[worst])
    rm.emit("pn_worst_mhz", worst)
    rm.emit("pn_code", result["code"])
    rm.emit("pn_cover_mhz", result["margin"])
    for target, p in result["points"].items():
        rm.emit(f"pn_f{target}_dbc", estimates[target])
        rm.emit(f"pn_f{target}_code", p["code"])
        rm.emit(f"pn_f{target}_vctrl_v", p["vctrl"])
        rm.emit(f"pn_f{target}_f_ghz", p["values"]["f0_hz"] / 1e9)
        rm.emit(f"pn_f{target}_vpp", p["values"]["vpp_diff"])
        rm.emit(f"pn_f{target}_runs", p["runs"])
    for name, value in w["figures"].items():
        if name != "pn1m_est_dbc":
            rm.emit(name, value)
    for name, value in w["values"].items():
        rm.emit(f"pni_{name}", value)
    for name, value in w["extra"].items():
        rm.emit(name, value)


def fixed_point(folder, vdd, jobs, code, vc, temp_c):
    """The estimate at one given band code and vc (VCTRL = 0.2 + vc (VDD - 0.4)), no search: the
    review runs across VCTRL."""
    if code not in range(CODES) or not 0 <= vc <= 1:
        raise rm.MeasError(f"band {code}, vc {vc}: the band code is 0..{CODES - 1} and vc 0..1")
    bench = Bench(folder, vdd, jobs)
    vctrl = 0.2 + vc * (vdd - 0.4)
    values, extra = bench.estimate_at(code, vctrl, "point")
    figures, notes = pnoise.estimate(values, temp_c)
    rm.note(f"given point: code {code}, VCTRL {vctrl:.4f} V, f {values['f0_hz'] / 1e9:.5f} GHz "
            f"(no search)")
    for text in notes:
        rm.note(text)
    rm.emit("pn1m_est_dbc", figures["pn1m_est_dbc"])
    rm.emit("pn_code", code)
    rm.emit("pn_vctrl_v", vctrl)
    for name, value in figures.items():
        if name != "pn1m_est_dbc":
            rm.emit(name, value)
    for name, value in values.items():
        rm.emit(f"pni_{name}", value)
    for name, value in extra.items():
        rm.emit(name, value)


def given_point():
    """(code, vc) from $SIGNOFF_BAND and $SIGNOFF_VC (signoff sim --at band=.. --at vc=..), or
    None when neither is set; one without the other fails."""
    band = os.environ.get("SIGNOFF_BAND", "").strip()
    vc = os.environ.get("SIGNOFF_VC", "").strip()
    if not band and not vc:
        return None
    if not (band and vc):
        raise rm.MeasError("a given point needs both band and vc")
    try:
        code, x = float(band), float(vc)
    except ValueError:
        raise rm.MeasError(f"band {band!r}, vc {vc!r}: not numbers") from None
    if code != int(code):
        raise rm.MeasError(f"band {band!r} is not a whole number")
    return int(code), x


def main():
    ap = rm.arg_parser(__doc__.splitlines()[0])
    args = ap.parse_args()
    folder = rm.run_dir(args).resolve()
    vdd = rm.supply(args)
    temp_c = rm.temperature(args)
    if not vdd > 0.4:
        raise rm.MeasError(f"VDD = {vdd} V leaves no control range from 0.2 V to VDD - 0.2 V")
    jobs = jobs_from_env()
    given = given_point()
    if given:
        fixed_point(folder, vdd, jobs, *given, temp_c)
    else:
        report(simulate(folder, vdd, jobs), temp_c, vdd, jobs)


if __name__ == "__main__":
    rm.main_guard(main)
