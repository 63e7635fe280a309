"""Resvane model bench: the Verilog-A model (model/resvane_vco.va) against the transistors, at one corner.

A command bench of signoff (it runs once per corner, in $SIGNOFF_DIR, from the project root):
  1. transistor runs: the macro (circuit/resvane_vco.spice over the extracted core and the coil of
     $SIGNOFF_NETLIST, under $SIGNOFF_HEADER) at 4 band codes x 9 control voltages,
     VCTRL_K = 0.2 + (K/8)(VDD - 0.4), one deck per band (tr_band.sp, benches/tune.sp's set-up);
     even K (vc = 0, .25, .5, .75, 1) are the fit points, odd K (vc = .125, .375, .625, .875) the
     check points C = (K - 1)/2;
  2. fit: model/fit.py on the fit points of each band (fit_b{B}.txt) -> model.inc, a .model card;
  3. compile: openvaf model/resvane_vco.va -> resvane_vco.osdi in the run folder;
  4. model runs: the same 36 points with the same sources and loads (va_band.sp);
  5. comparison: each point's frequency over its last 16 whole cycles between rising zero
     crossings (post/tune.py's measure_point: on the tank for the transistors, on OUTP - OUTN for
     the model), and
        err(B, K) = 100 |f_model - f_transistor| / f_transistor.
Figures (%, GHz):
  freq_err_pct          largest err over the check points of every band (the specification's row)
  err_b{B}_pct          largest err over the check points of band B
  fit_err_pct           largest err over the fit points of every band
  f_tr_b{B}_c{C}_ghz, f_va_b{B}_c{C}_ghz   the frequencies at the check points
At most $RESVANE_JOBS (default 2) ngspice runs at once, one thread each. A failed run, compile or
measurement, or a missing figure, exits non-zero with the reason on stderr and prints no figure.

    python3 benches/model/model_bench.py                  # as signoff runs it
    python3 benches/model/model_bench.py --compare-only --dir D --vdd V
                                                          # steps 5 alone, on the .dat files in D
"""

import os
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
if str(ROOT / "post") not in sys.path:
    sys.path.insert(0, str(ROOT / "post"))

import numpy as np  # noqa: E402

import resvane_meas as rm  # noqa: E402
import tune  # noqa: E402

BANDS = 4
POINTS = 9  # per band: K = 0..8
FIT = (0, 2, 4, 6, 8)
CHECK = (1, 3, 5, 7)
CYCLES = 16
T_STOP = 20e-9  # s, each point's run (the decks' tran)
MODEL_NAME = "resvane_vco_fit"


# ---------------------------------------------------------------------------------------------
# Measurement and comparison
# ---------------------------------------------------------------------------------------------

def _check_span(t, path):
    if not t[-1] >= T_STOP * (1 - 1e-6):
        raise rm.MeasError(f"{path}: the run stops at {t[-1] * 1e9:.4g} ns, before "
                           f"{T_STOP * 1e9:g} ns (a failed simulation)")


def measure(path, column):
    """Frequency (Hz) of one point over its last 16 whole cycles, as post/tune.py's measure_point
    measures it, on `column`: tank (TP - TN) for a transistor run, out (OUTP - OUTN) for a model run.
    A run that stopped before its end or whose oscillation dies away fails."""
    cols = rm.read_wrdata(path)
    t, = rm.need_columns(cols, ["time"], path)
    _check_span(rm.check_time(t, path), path)
    f, _, why = tune.measure_point(path, CYCLES, column=column)
    if f is None:
        raise rm.MeasError(f"{path}: no frequency: {why}")
    return f


def errors_pct(f_tr, f_va):
    """100 |f_va - f_tr| / f_tr, elementwise; both arrays of one shape, every value positive."""
    f_tr = np.asarray(f_tr, dtype=float)
    f_va = np.asarray(f_va, dtype=float)
    if f_tr.shape != f_va.shape:
        raise rm.MeasError(f"{f_tr.shape} transistor frequencies against {f_va.shape} model ones")
    if not (np.all(np.isfinite(f_tr)) and np.all(np.isfinite(f_va))):
        raise rm.MeasError("a frequency is missing or not finite")
    if np.any(f_tr <= 0) or np.any(f_va <= 0):
        raise rm.MeasError("a frequency is not positive")
    return 100 * np.abs(f_va - f_tr) / f_tr


def compare(f_tr, f_va):
    """f_tr, f_va: (BANDS, POINTS) arrays in Hz. Returns (freq_err_pct, [err_b{B}_pct], fit_err_pct):
    the largest error over the check points of every band, of each band, and over the fit points."""
    err = errors_pct(f_tr, f_va)
    if err.shape != (BANDS, POINTS):
        raise rm.MeasError(f"expected {BANDS} x {POINTS} points, got {err.shape}")
    per_band = [float(err[b, list(CHECK)].max()) for b in range(BANDS)]
    return max(per_band), per_band, float(err[:, list(FIT)].max())


def measure_all(folder, prefix, column):
    f = np.full((BANDS, POINTS), np.nan)
    for b in range(BANDS):
        for k in range(POINTS):
            f[b, k] = measure(Path(folder) / f"{prefix}_b{b}_v{k}.dat", column)
    return f


def level_means(folder, b):
    """Mean output common-mode drop, output swing and IREF's V_SG over the fit points of band b."""
    drop, vpp, vsg = [], [], []
    for k in FIT:
        path = Path(folder) / f"tr_b{b}_v{k}.dat"
        cols = rm.read_wrdata(path)
        t, out, ocm, vref = rm.need_columns(cols, ["time", "out", "ocm", "vref"], path)
        rise, idx = rm.crossings(t, out, "rise")
        if rise.size < CYCLES + 1:
            raise rm.MeasError(f"{path}: {rise.size} rising crossings of OUTP - OUTN, "
                               f"{CYCLES + 1} needed")
        ta, tb = rise[-(CYCLES + 1)], rise[-1]
        drop.append(rm.mean_over(t, ocm, ta, tb))
        vsg.append(rm.mean_over(t, vref, ta, tb))
        vpp.append(float(rm.cycle_ptp(t, out, idx[-(CYCLES + 1):]).mean()))
    return float(np.mean(drop)), float(np.mean(vpp)), float(np.mean(vsg))


def report(folder):
    """Measure both sides in `folder` and queue the figures."""
    f_tr = measure_all(folder, "tr", "tank")
    f_va = measure_all(folder, "va", "out")
    worst, per_band, fit_worst = compare(f_tr, f_va)
    rm.emit("freq_err_pct", worst)
    for b in range(BANDS):
        rm.emit(f"err_b{b}_pct", per_band[b])
    rm.emit("fit_err_pct", fit_worst)
    for b in range(BANDS):
        for c, k in enumerate(CHECK):
            rm.emit(f"f_tr_b{b}_c{c}_ghz", f_tr[b, k] / 1e9)
            rm.emit(f"f_va_b{b}_c{c}_ghz", f_va[b, k] / 1e9)


# ---------------------------------------------------------------------------------------------
# Simulation
# ---------------------------------------------------------------------------------------------

def _env(name):
    v = os.environ.get(name, "").strip()
    if not v:
        raise rm.MeasError(f"${name} is not set")
    return v


def _readable(name):
    p = Path(_env(name))
    if not p.is_file():
        raise rm.MeasError(f"${name} = {p}: no such file")
    return p.resolve()


def render(template, out, fields):
    text = (HERE / template).read_text()
    for key, val in fields.items():
        text = text.replace(f"@{key}@", str(val))
    if "@" in "".join(ln for ln in text.splitlines() if not ln.startswith("*")):
        raise rm.MeasError(f"{template}: a field was left unfilled")
    out.write_text(text)
    return out


def run_decks(folder, decks, jobs):
    """Run ngspice on each deck in `folder`, at most `jobs` at once. A non-zero exit or an error
    line in a log fails the bench."""
    def one(deck):
        log = deck.with_suffix(".log")
        with open(log, "w") as fh:
            rc = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=fh,
                                stderr=subprocess.STDOUT).returncode
        text = log.read_text(errors="replace")
        bad = [ln for ln in text.splitlines()
               if ln.lower().startswith(("error", "fatal")) or "timestep too small" in ln]
        return deck.name, rc, bad

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(one, decks))
    for name, rc, bad in results:
        if rc != 0 or bad:
            why = f"exit {rc}" if rc != 0 else bad[0].strip()
            raise rm.MeasError(f"ngspice failed on {name} ({why}); see {Path(name).stem}.log")


def netlist_cells(path):
    """The subcircuits the netlist defines (it must hold the core and the coil)."""
    names = set()
    for line in path.read_text(errors="replace").splitlines():
        parts = line.split()
        if len(parts) >= 2 and parts[0].lower() == ".subckt":
            names.add(parts[1].lower())
    missing = {"resvane_core", "resvane_ind"} - names
    if missing:
        raise rm.MeasError(f"$SIGNOFF_NETLIST = {path} defines no {', '.join(sorted(missing))}")
    return names


def simulate(folder, vdd):
    header = _readable("SIGNOFF_HEADER")
    netlist = _readable("SIGNOFF_NETLIST")
    netlist_cells(netlist)
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    jobs_env = os.environ.get("RESVANE_JOBS", "2").strip() or "2"
    try:
        jobs = int(jobs_env)
    except ValueError:
        raise rm.MeasError(f"$RESVANE_JOBS = {jobs_env!r} is not a whole number") from None
    if jobs < 1:
        raise rm.MeasError(f"$RESVANE_JOBS = {jobs} runs nothing")
    openvaf = shutil.which("openvaf")
    if openvaf is None:
        raise rm.MeasError("openvaf is not on PATH: the model cannot be compiled")
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")

    t0 = time.monotonic()
    decks = [render("tr_band.sp", folder / f"tr_b{b}.sp",
                    {"HEADER": header, "NETLIST": netlist, "ROOT": ROOT, "BAND": b})
             for b in range(BANDS)]
    run_decks(folder, decks, jobs)
    t1 = time.monotonic()

    runs = []
    for b in range(BANDS):
        lines = [f"* transistor runs at {corner}, band code {b}: the fit points of the model bench",
                 f"band = {b}", f"vdd = {float(vdd)!r}"]
        vc = rm.vctrl_points(vdd, POINTS)
        for i, k in enumerate(FIT):
            f_k = float(measure(folder / f"tr_b{b}_v{k}.dat", "tank"))
            lines.append(f"vctrl_{i} = {float(vc[k])!r}")
            lines.append(f"f_{i}_hz = {f_k!r}")
        drop, vpp, vsg = level_means(folder, b)
        lines += [f"ocm_drop_v = {drop!r}", f"out_vpp_v = {vpp!r}", f"iref_vsg_v = {vsg!r}"]
        path = folder / f"fit_b{b}.txt"
        path.write_text("\n".join(lines) + "\n")
        runs.append(path)
    card = folder / "model.inc"
    fit = subprocess.run([sys.executable, str(ROOT / "model" / "fit.py"), "--out", str(card),
                          "--name", MODEL_NAME, "--what",
                          f"transistor runs at {corner}, {vdd:g} V (benches/model)",
                          *map(str, runs)], cwd=ROOT, capture_output=True, text=True)
    (folder / "fit.log").write_text(fit.stdout + fit.stderr)
    if fit.returncode != 0:
        raise rm.MeasError(f"model/fit.py failed: {fit.stderr.strip()}")
    osdi = folder / "resvane_vco.osdi"
    comp = subprocess.run([openvaf, str(ROOT / "model" / "resvane_vco.va"), "-o", str(osdi)],
                          cwd=folder, capture_output=True, text=True)
    (folder / "openvaf.log").write_text(comp.stdout + comp.stderr)
    if comp.returncode != 0 or not osdi.is_file():
        raise rm.MeasError(f"openvaf failed (exit {comp.returncode}); see openvaf.log")
    t2 = time.monotonic()

    decks = [render("va_band.sp", folder / f"va_b{b}.sp",
                    {"HEADER": header, "CARD": card, "OSDI": osdi, "ROOT": ROOT, "BAND": b})
             for b in range(BANDS)]
    run_decks(folder, decks, jobs)
    t3 = time.monotonic()
    rm.note(f"seconds: transistor runs {t1 - t0:.1f}, fit and compile {t2 - t1:.1f}, "
            f"model runs {t3 - t2:.1f} ({jobs} at once)")


def main():
    ap = rm.arg_parser(__doc__.splitlines()[0])
    ap.add_argument("--compare-only", action="store_true",
                    help="measure and compare the .dat files already in the run folder")
    args = ap.parse_args()
    folder = rm.run_dir(args).resolve()
    vdd = rm.supply(args)
    if not vdd > 0.4:
        raise rm.MeasError(f"VDD = {vdd} V leaves no control range from 0.2 V to VDD - 0.2 V")
    if not args.compare_only:
        simulate(folder, vdd)
    report(folder)


if __name__ == "__main__":
    rm.main_guard(main)
