"""benches/pnoise/pnoise_bench.py: the search for the covering code and the carrier's control
voltages, the choice of the worst point, the search runs' measurement and the decks' rendering."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT / "benches" / "pnoise") not in sys.path:
    sys.path.insert(0, str(ROOT / "benches" / "pnoise"))

import pnoise_bench as pb  # noqa: E402
import resvane_meas as rm  # noqa: E402

VOLTS = rm.vctrl_points(1.2, 5)


class Curve:
    """A monotone, curved f(VCTRL) in Hz that counts its calls."""

    def __init__(self, rising=True):
        self.rising = rising
        self.calls = 0

    def f(self, v):
        x = (v - 0.2) / 0.8
        rise = 2.07e9 + 0.15e9 * math.sqrt(x) + 0.01e9 * x
        return rise if self.rising else 4.28e9 - rise

    def __call__(self, v):
        self.calls += 1
        return self.f(v)

    def grid(self):
        return [self.f(v) for v in VOLTS]


# find_vctrl

@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("target", [2.125e9, 2.14e9, 2.165e9])
def test_find_vctrl_hits_target(rising, target):
    curve = Curve(rising)
    v, f, runs = pb.find_vctrl(target, VOLTS, curve.grid(), curve, tol=0.2e6, max_runs=6)
    assert abs(f - target) <= 0.2e6
    assert abs(curve.f(v) - target) <= 0.2e6
    assert f == curve.f(v)
    assert runs == curve.calls
    assert 1 <= runs <= 6
    assert VOLTS[0] < v < VOLTS[-1]


def test_find_vctrl_secant_beats_bisection():
    curve = Curve()
    pb.find_vctrl(2.14e9, VOLTS, curve.grid(), curve, tol=0.05e6, max_runs=8)
    assert curve.calls <= 4


def test_find_vctrl_takes_a_grid_point_without_a_run():
    curve = Curve()
    grid = curve.grid()
    v, f, runs = pb.find_vctrl(grid[2] + 0.3e6, VOLTS, grid, curve, tol=1e6)
    assert (v, f, runs) == (VOLTS[2], grid[2], 0)
    assert curve.calls == 0


def test_find_vctrl_stops_after_max_runs():
    curve = Curve()
    with pytest.raises(rm.MeasError, match="in 1 runs"):
        pb.find_vctrl(2.14e9, VOLTS, curve.grid(), curve, tol=1e3, max_runs=1)
    assert curve.calls == 1


@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("target", [2.0e9, 2.3e9])
def test_find_vctrl_target_outside_fails(rising, target):
    curve = Curve(rising)
    with pytest.raises(rm.MeasError, match="outside"):
        pb.find_vctrl(target, VOLTS, curve.grid(), curve)
    assert curve.calls == 0


def test_find_vctrl_folded_grid_fails():
    grid = [2.08e9, 2.15e9, 2.12e9, 2.16e9, 2.20e9]
    with pytest.raises(rm.MeasError, match="folds"):
        pb.find_vctrl(2.14e9, VOLTS, grid, Curve())


def test_find_vctrl_fold_between_grid_points_fails():
    grid = [2.08e9, 2.10e9, 2.12e9, 2.18e9, 2.20e9]
    with pytest.raises(rm.MeasError, match="folds between"):
        pb.find_vctrl(2.14e9, VOLTS, grid, lambda v: 2.11e9)


@pytest.mark.parametrize("volts, grid", [
    (VOLTS[:4], [2.08e9, 2.10e9, 2.12e9, 2.18e9, 2.20e9]),
    (VOLTS, [2.08e9, 2.10e9, float("nan"), 2.18e9, 2.20e9]),
    (VOLTS[::-1], [2.08e9, 2.10e9, 2.12e9, 2.18e9, 2.20e9]),
])
def test_find_vctrl_refuses_a_bad_grid(volts, grid):
    with pytest.raises(rm.MeasError):
        pb.find_vctrl(2.14e9, volts, grid, Curve())


# covering code and worst point

def line(f_low, f_high):
    return list(np.linspace(f_low, f_high, 5))


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_covering_code_takes_largest_margin(order):
    # margins: code 0 +10, code 1 +30, code 2 -5 (does not reach 2170)
    shapes = {0: line(2.10e9, 2.18e9), 1: line(2.23e9, 2.08e9), 2: line(2.05e9, 2.165e9)}
    curves = {c: shapes[c] for c in order}
    code, margin = pb.covering_code(curves)
    assert code == 1
    assert margin == pytest.approx(30.0)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_covering_code_unequal_pair_both_orders(order):
    shapes = {0: line(2.095e9, 2.20e9), 1: line(2.09e9, 2.19e9)}
    code, margin = pb.covering_code({c: shapes[c] for c in order})
    assert (code, margin) == (1, pytest.approx(20.0))


def test_covering_code_folded_code_loses():
    folded = [2.00e9, 2.30e9, 2.20e9, 2.25e9, 2.40e9]
    code, _ = pb.covering_code({0: folded, 1: line(2.105e9, 2.18e9)})
    assert code == 1


def test_covering_code_none_covers_fails():
    with pytest.raises(rm.MeasError, match="no code covers"):
        pb.covering_code({0: line(2.12e9, 2.20e9), 1: line(2.00e9, 2.16e9)})


def test_candidates_keep_only_spanning_codes():
    ends = {0: (2.00e9, 2.09e9), 1: (2.08e9, 2.19e9), 2: (2.22e9, 2.10e9), 3: (2.15e9, 2.30e9)}
    assert pb.candidates(ends) == [1, 2]
    with pytest.raises(rm.MeasError, match="no code spans"):
        pb.candidates({0: ends[0], 3: ends[3]})


@pytest.mark.parametrize("order", [(2110, 2140, 2170), (2170, 2140, 2110)])
def test_worst_point_picks_highest(order):
    values = {2110: -117.6, 2140: -115.2, 2170: -116.3}
    assert pb.worst_point({k: values[k] for k in order}) == 2140


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_point_unequal_pair_both_orders(order):
    values = {0: -112.0, 1: -111.5}
    assert pb.worst_point({k: values[k] for k in order}) == 1


def test_worst_point_refuses_nothing_and_nan():
    with pytest.raises(rm.MeasError):
        pb.worst_point({})
    with pytest.raises(rm.MeasError):
        pb.worst_point({2110: -117.0, 2140: float("nan")})


# a search run's file

def sine_run(path, write_wrdata, time_scale, f_hz, t_end=pb.T_STOP):
    t = time_scale(t_end, 10e-12, seed=7)
    return write_wrdata(path, {"time": t, "tank": 1.2 * np.sin(2 * math.pi * f_hz * t + 0.4)})


def test_measure_run_known_frequency(tmp_path, write_wrdata, time_scale):
    path = sine_run(tmp_path / "s.dat", write_wrdata, time_scale, 2.1371e9)
    assert pb.measure_run(path) == pytest.approx(2.1371e9, rel=1e-5)


def test_measure_run_missing_file_fails(tmp_path):
    with pytest.raises(rm.MeasError):
        pb.measure_run(tmp_path / "s_c1_v0.dat")


def test_measure_run_garbled_file_fails(tmp_path, write_wrdata, time_scale):
    path = sine_run(tmp_path / "s.dat", write_wrdata, time_scale, 2.14e9)
    text = path.read_text().splitlines()
    text[len(text) // 2] = " 3.1e-09 garbled"
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(rm.MeasError):
        pb.measure_run(path)


def test_measure_run_short_run_fails(tmp_path, write_wrdata, time_scale):
    path = sine_run(tmp_path / "s.dat", write_wrdata, time_scale, 2.14e9, t_end=15e-9)
    with pytest.raises(rm.MeasError, match="stops"):
        pb.measure_run(path)


def test_measure_run_dying_oscillation_fails(tmp_path, write_wrdata, time_scale):
    t = time_scale(pb.T_STOP, 10e-12, seed=8)
    tank = np.exp(-t / 3e-9) * np.sin(2 * math.pi * 2.14e9 * t)
    path = write_wrdata(tmp_path / "s.dat", {"time": t, "tank": tank})
    with pytest.raises(rm.MeasError, match="dies away"):
        pb.measure_run(path)


def test_measure_run_wrong_column_fails(tmp_path, write_wrdata, time_scale):
    t = time_scale(pb.T_STOP, 10e-12, seed=9)
    path = write_wrdata(tmp_path / "s.dat", {"time": t, "out": np.sin(2 * math.pi * 2.14e9 * t)})
    with pytest.raises(rm.MeasError):
        pb.measure_run(path)


# rendering

FIELDS = {"HEADER": "/h.spice", "NETLIST": "/n.spice", "ROOT": "/r", "FIXTURES": "", "BAND": 1,
          "VCTRL": 0.6, "NAME": "s_c1_v2", "PAIR_A": "x13", "PAIR_B": "x0"}


@pytest.mark.parametrize("template", ["search.sp", "point.sp"])
def test_render_fills_every_field(tmp_path, template):
    out = pb.render(pb.HERE / template, tmp_path / "run" / template, FIELDS)
    text = out.read_text()
    assert not pb.FIELD.search(text)
    assert ".include /h.spice" in text
    assert "band=1 vctrl=0.6" in text
    if template == "point.sp":
        assert "@m.xdut.xcore.x13.msky130_fd_pr__nfet_01v8[delvto]" in text
        assert "@m.xdut.xcore.x0.msky130_fd_pr__nfet_01v8[delvto]" in text
    assert (tmp_path / "run" / ".spiceinit").read_text().count("ngbehavior=hsa") == 1


@pytest.mark.parametrize("template, drop", [("search.sp", "NAME"), ("point.sp", "VCTRL"),
                                            ("point.sp", "FIXTURES"), ("point.sp", "PAIR_B")])
def test_render_unfilled_field_fails(tmp_path, template, drop):
    fields = {k: v for k, v in FIELDS.items() if k != drop}
    with pytest.raises(rm.MeasError, match=f"@{drop}@"):
        pb.render(pb.HERE / template, tmp_path / template, fields)
    assert not (tmp_path / template).exists()


# the pair devices in the extracted core

CORE = """* extracted
.subckt resvane_ind P N CT
.ends
.subckt resvane_core VDD VSS EN IREF VCTRL B0 B1 TP TN CT OUTP OUTN
X0 TN TP VSS VSS sky130_fd_pr__nfet_01v8 ad=0.85 as=0.85 pd=5.47 ps=5.47 w=5.14 l=0.15 m=36 mult=36
X3 VSS TN VSS VCTRL sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=60 mult=60
X7 xbuf_outn xbuf_gp xbuf_cs VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15
X13 TP TN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.85 as=0.85 pd=5.47 ps=5.47 w=5.14 l=0.15 m=36 mult=36
X20 xbank_a0p B0 xbank_a0n VSS sky130_fd_pr__nfet_01v8 w=65 l=0.15
.ends
.subckt other TP TN VSS
X1 TP TN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
"""


def test_pair_devices_found_by_nets(tmp_path):
    net = tmp_path / "core.spice"
    net.write_text(CORE)
    assert pb.pair_devices(net) == ("x13", "x0")


@pytest.mark.parametrize("edit, match", [
    (("X0 TN TP", "X0 TN TN"), "0 pair devices with drain TN"),
    (("X7 xbuf_outn xbuf_gp xbuf_cs", "X7 TP TN VSS"), "2 pair devices with drain TP"),
    (("X13 TP TN VSS VSS", "X13 TN TP VSS VSS"), "0 pair devices with drain TP"),
    (("X13 TP TN VSS VSS", "X13 TP TN VSS VDD"), "0 pair devices with drain TP"),
])
def test_pair_devices_not_one_each_fails(tmp_path, edit, match):
    net = tmp_path / "core.spice"
    net.write_text(CORE.replace(*edit))
    with pytest.raises(rm.MeasError, match=match):
        pb.pair_devices(net)
